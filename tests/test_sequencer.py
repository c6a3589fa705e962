"""Sequencer RTL tests"""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "tests" / "cases" / "sequencer_tb.sv"]


def run_bench(tmp_path):
    """Compile and run the self-checking testbench, returning its output."""
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    assert iverilog and vvp, "iverilog and vvp must be on PATH"

    image = tmp_path / "sequencer_tb"
    print(f"compiling {', '.join(path.name for path in SOURCES)}", flush=True)
    subprocess.run([iverilog, "-g2012", "-Wall", "-s", "sequencer_tb", "-o", str(image),
                    *map(str, SOURCES)], check=True, timeout=120)

    print("running the testbench", flush=True)
    result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True,
                            timeout=600)
    print(result.stdout, flush=True)
    assert result.returncode == 0, result.stderr
    return result.stdout


def figure(output, name):
    """Return the one integer that the testbench printed as 'name = N'."""
    found = re.findall(rf"^{name} = (\d+)$", output, flags=re.MULTILINE)
    assert len(found) == 1, f"expected one '{name} = N' line, found {len(found)}"
    return int(found[0])


def test_sequencer_bench(tmp_path):
    output = run_bench(tmp_path)

    codes = re.findall(r"^code ", output, flags=re.MULTILINE)
    print(f"{len(codes)} codes checked", flush=True)
    assert len(codes) == 16, "every planned frame must give one checked code"
    for name in ("all zero", "extended random", "forced plus", "forced minus extended",
                 "both high"):
        assert f"code {name} " in output, f"no code for frame '{name}'"

    assert "half-phase checks" in output
    assert figure(output, "failures") == 0
    assert figure(output, "unknown_outputs") == 0
