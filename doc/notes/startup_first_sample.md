# Start-up figure read at the bench's first instant

The startup bench held reset until 1.9 us and judged the output common mode only from the first amplify phase after that, so settle_us read 3.333 us at every corner, which was simply the first instant the bench looked at.

Reset is now released at the end of the 1 us supply ramp, the clock edges are offset by a quarter period so that none meets the release, and the bench judges the first three frames from there. At tt the common mode stays within -6.8 to -6.1 mV of vcm in all 27 amplify phases, so settle_us is 2.414 us, the end of the first amplify phase after the ramp (`signoff sim signoff/cyclic_adc.toml startup --corner tt`, schematic). The figure is now set by the frame timing after the ramp, because the common mode has settled before the first amplify phase.
