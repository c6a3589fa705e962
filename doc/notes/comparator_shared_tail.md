# Comparator thresholds wrong with a clocked shared tail

The first comparator gave a threshold of 139 mV or worse, with some decisions reversed. In reset its clocked tail floated up to about 1.6 V, pulled by the reference device at 1.25 V, so the four input devices turned on one after another in the wrong order when the strobe rose.

Clocked switches now sit in the drains, and an always-on tail holds the sources at vss in reset without drawing current. The threshold is now 193.8 mV at tt.
