"""Sequencer reset test and self-checking bench around the model"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from adctools import model  # noqa: E402

RESET_SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "tests" / "cases" / "sequencer_tb.sv"]
MODEL_SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "model" / "adc_core_model.sv",
                 ROOT / "tests" / "cases" / "adc_model_logic_tb.sv"]
IDEAL_PARAMETERS = ROOT / "tests" / "cases" / "model_ideal.json"
SEED = 1


def count(output, name, bench):
    found = re.findall(rf"^{name} = (\d+)$", output, flags=re.MULTILINE)
    if len(found) != 1:
        raise SystemExit(f"logic: expected one '{name}' count from the {bench}, found {len(found)}")
    return int(found[0])


def simulate(folder, top, sources, arguments, log):
    """Compile and run one Icarus bench, returning its output."""
    image = folder / top
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image),
                    *map(str, sources)], check=True)
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"logic: vvp exited with {result.returncode} in {top} (see {log})")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # Reset test and the RTL bench that drives the comparator pins directly
    print("logic: compiling and running the sequencer testbench, reset at start-up and in mid-frame")
    output = simulate(folder, "sequencer_tb", RESET_SOURCES, [], "testbench.log")
    unknown = count(output, "unknown_outputs", "sequencer testbench")
    rtl_failures = count(output, "failures", "sequencer testbench")
    print(f"logic: the sequencer testbench reports {rtl_failures} failed checks (see testbench.log)")

    # Self-checking bench around the model with the ideal figures
    print(f"logic: running the bench around the model with {IDEAL_PARAMETERS.name}")
    parameters = folder / "model_parameters.txt"
    model.write_parameters(model.load_parameters(IDEAL_PARAMETERS), parameters)
    output = simulate(folder, "adc_model_logic_tb", MODEL_SOURCES,
                      [f"+model_parameters={parameters}", f"+model_seed={SEED}"], "model_bench.log")
    model_failures = count(output, "failures", "model bench")
    summary = re.findall(r"^(\d+) frames, (\d+) codes checked", output, flags=re.MULTILINE)
    if len(summary) != 1:
        raise SystemExit("logic: the model bench ended without its summary (see model_bench.log)")
    frames, codes = map(int, summary[0])
    print(f"logic: the model bench ran {frames} frames, checked {codes} codes and reports "
          f"{model_failures} failed checks (see model_bench.log)")
    for line in re.findall(r"^FAIL .*$", output, flags=re.MULTILINE)[:10]:
        print(f"logic: {line.rstrip()}")

    print(f"failures = {rtl_failures + model_failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
