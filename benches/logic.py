"""Sequencer reset test in Icarus"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "tests" / "cases" / "sequencer_tb.sv"]


def count(output, name):
    found = re.findall(rf"^{name} = (\d+)$", output, flags=re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"logic: expected one '{name}' count from the testbench, found {len(found)}")
    return int(found[0])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    image = folder / "sequencer_tb"

    print("logic: compiling the sequencer and its testbench with Icarus")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "sequencer_tb", "-o", str(image),
                    *map(str, SOURCES)], check=True)

    print("logic: running the testbench, reset at start-up and in mid-frame")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "testbench.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"logic: vvp exited with {result.returncode}")

    # Only the reset figure is given here: the self-checking bench around the
    # model does not exist yet, so the testbench's own check count is kept apart.
    unknown = count(result.stdout, "unknown_outputs")
    checks_failed = count(result.stdout, "failures")
    print(f"logic: the RTL testbench reports {checks_failed} failed checks (see testbench.log)")
    print(f"unknown_outputs = {unknown}")
    if checks_failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
