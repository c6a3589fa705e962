# ngspice hung in the Icarus interface

ngspice hung once an output bit above 31 of the sequencer changed, because the Icarus interface keeps its masks in 32-bit words and the output vector had 43 bits.

The co-simulation wrapper now passes one 8-bit input vector and two output vectors, the 17 enables and the 26 code bits, each listed from the most significant bit.
