# Reset phase margin against amplify bandwidth

In RST-b the OTA is in unity feedback, about three times the feedback factor of amplify, so one Miller capacitor had to be sized for reset. With the larger drivers of the new first stage, 2.3 pF left 35 to 54 degrees in reset and 2.9 pF met 60 degrees but slowed amplify until the first residue missed 0.05% at ss_hot by a factor of nine (0.47% from the settling bench on the schematic). A nulling resistor of 4.6 kOhm also put a pole with the driver gates near 30 MHz.

The Miller capacitor is now 2.05 pF with 2.7 kOhm for amplify and hold, and a second 2.05 pF capacitor joins it through an NMOS switch only while rstb is high. Reset keeps at least 81 degrees and amplify reaches 11.8 MHz of unity-gain frequency at ss_hot (loop bench, schematic, all four corners).
