"""Start-up time from the supply ramp"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from adctools import startup, waves

HALF = 1 / 3e6 / 2
# Reset is released at the end of the supply ramp (1 us), so the first frame
# starts at the next rising clock edge.
FIRST_FRAME = 1e-6 + 0.25 / 3e6
FRAMES = 3
WINDOW = 25e-3


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    table = waves.read_table(run / "startup.txt", ["v(xadc.xcore.outp)", "v(xadc.xcore.outn)", "v(vcm)"])
    time = table["time"]

    # Output common mode at the end of every amplify phase
    instants = startup.amplify_ends(FIRST_FRAME, FRAMES, HALF)
    deviations = []
    for instant in instants:
        common = (waves.value_at(time, table["v(xadc.xcore.outp)"], instant)
                  + waves.value_at(time, table["v(xadc.xcore.outn)"], instant)) / 2
        deviations.append(common - waves.value_at(time, table["v(vcm)"], instant))
    print(f"startup: {len(instants)} amplify phases, common mode within "
          f"{min(deviations) * 1e3:+.1f} to {max(deviations) * 1e3:+.1f} mV of vcm")

    settle = startup.settle_time(instants, deviations, WINDOW)
    print(f"settle_us = {settle * 1e6:.3f}")


if __name__ == "__main__":
    main()
