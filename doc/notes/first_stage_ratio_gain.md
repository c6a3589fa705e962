# OTA gain set by a load ratio

The first stage took its gain from a diode load in parallel with a cross-coupled load at 0.97 of its size, so its differential conductance was the 3% left over plus the devices' output conductance. Over the 30 fixed-seed mismatch samples at tt (`signoff sim signoff/cyclic_adc.toml ota_gain --corner tt --samples 30`) the gain over the residue swing spread from 70.5 to 76.9 dB with 1.6 dB of sigma, against 73.0 dB nominal, and the corners gave 70.7 dB at ff_hot. The threshold mismatch of the load devices moves the 3% directly.

The loads are now current sources (W 29.5 um, L 3 um) whose common gate xc is the midpoint of two 800 kOhm poly resistors between the first-stage outputs. For a differential signal xc stays still, so the stage gain is gm1 times the resistor in parallel with the output conductances and no device ratio enters it. For the common mode the loads act as a diode through the resistors, and a 12 x 12 um MIM capacitor across each resistor keeps that local loop at 80 degrees of phase margin or more at every corner (a Tian probe between xc and the load gates, in a scratch copy of the gain bench). The drivers were lengthened to L 2 um for the second stage's gain and carry 110 uA each. The gain over the swing is now 80.7 dB at tt and 76.2 dB at ss_hot, the lowest corner, on the schematic.
