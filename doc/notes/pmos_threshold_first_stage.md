# First stage in triode with standard PMOS loads

The first stage of the residue amplifier settled at 0.6 V and drove the input pair into triode. The standard pfet_01v8 has a threshold of about 1.0 to 1.1 V here, so a diode-connected load left too little room below vdd at 1.7 V.

The loads and the second-stage drivers are now pfet_01v8_lvt, which puts the first-stage output near 1.1 V.
