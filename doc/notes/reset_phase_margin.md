# Reset phase margin of 36 degrees

In RST-b the OTA is in unity feedback with the heaviest load, and the first cut gave only 36 degrees. About 0.9 pF of load and driver gate capacitance sat on the first-stage output and formed a second pole near the crossing. Cascode (indirect) compensation, tried next, made the reset loop unstable.

The load and driver gate areas were reduced, and plain Miller compensation of 2.3 pF with a 4.6 kOhm poly nulling resistor was kept. Reset now has 67.6 degrees at tt and 61.8 degrees at ff_hot, and it is the worst configuration rather than hold, because in hold the feedback factor is about 0.5 rather than the 0.8 the plan assumed.
