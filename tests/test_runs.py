"""Macro run writer tests"""

import re

import pytest

from adctools import runs

HALF = runs.HALF


def conversion(**changes):
    base = dict(vin=0.15, gtrim=16, otrim=8, forced=None, ext=True)
    base.update(changes)
    return base


def breakpoints(text, name):
    """Return the PWL points of one source as (time, level) pairs."""
    line = next(line for line in text.splitlines() if line.startswith(f"v{name} "))
    body = re.search(r"PWL\((.*)\)", line).group(1).split()
    points = []
    for time, level in zip(body[::2], body[1::2]):
        scale = 1e-9 if time.endswith("n") else 1.0
        points.append((float(time.rstrip("n")) * scale, level))
    return points


def test_pwl_changes_with_one_nanosecond_edges():
    text = runs.pwl("0", [(1e-6, "{vdd}"), (2e-6, "{vdd}"), (3e-6, "0")])
    assert text == "PWL(0 0 1000.0000n 0 1001.0000n {vdd} 3000.0000n {vdd} 3001.0000n 0)"


def test_chain_sets_codes_in_reset_and_modes_a_frame_early():
    chain = [conversion(gtrim=0, forced=0), conversion(gtrim=31, forced=1), conversion(otrim=15)]
    text = runs.pin_sources(chain, runs.EXTENDED_PERIODS)
    frame = runs.EXTENDED_PERIODS * 2 * HALF

    # gtrim3 rises 20 ns into frame 1 and falls 20 ns into frame 2
    points = breakpoints(text, "gtrim3")
    assert points[0] == (0.0, "0")
    assert points[2][0] == pytest.approx(runs.FIRST_FRAME + frame + 21e-9, abs=1e-12)
    assert points[2][1] == "{vdd}"
    assert points[4][0] == pytest.approx(runs.FIRST_FRAME + 2 * frame + 21e-9, abs=1e-12)

    # force_d0 (D1 +1) rises halfway through frame 0 and force_en falls halfway through frame 1
    points = breakpoints(text, "force_d0")
    assert points[0] == (0.0, "0")
    assert points[2] == (pytest.approx(runs.FIRST_FRAME + frame / 2 + 1e-9, abs=1e-12), "{vdd}")
    points = breakpoints(text, "force_en")
    assert points[0] == (0.0, "{vdd}")
    assert points[2] == (pytest.approx(runs.FIRST_FRAME + 1.5 * frame + 1e-9, abs=1e-12), "0")

    # Input of 0.15 V split about vcm, 50 Ohm source
    assert "vvinp vinp_source 0 PWL(0 0.925000)" in text
    assert "vvinn vinn_source 0 PWL(0 0.775000)" in text
    assert "rvinp vinp_source vinp 50" in text


def test_chain_rejects_bad_conversions(tmp_path):
    with pytest.raises(ValueError):
        runs.pin_sources([conversion(gtrim=32)], runs.EXTENDED_PERIODS)
    with pytest.raises(ValueError):
        runs.pin_sources([conversion(otrim=-1)], runs.EXTENDED_PERIODS)
    with pytest.raises(ValueError):
        runs.pin_sources([conversion(forced=2)], runs.EXTENDED_PERIODS)
    with pytest.raises(ValueError):
        runs.write_deck(tmp_path / "mixed", "* header", "cells.spice",
                        [conversion(), conversion(ext=False)], 1e-6, ["v(valid)"], "mixed", 1e-4)
    with pytest.raises(ValueError):
        runs.write_deck(tmp_path / "empty", "* header", "cells.spice", [], 1e-6, ["v(valid)"], "empty", 1e-4)


def test_deck_carries_its_tolerance_and_stop(tmp_path):
    path = runs.write_deck(tmp_path / "one", "* header", "cells.spice", [conversion()],
                           runs.chain_stop(1, runs.EXTENDED_PERIODS), ["v(valid)"], "one", 1e-3)
    text = path.read_text()
    assert ".option reltol=0.001" in text
    stop = runs.FIRST_FRAME + runs.EXTENDED_PERIODS * 2 * HALF + 4 * HALF
    assert f"tran 1n {stop * 1e6:.4f}u 0 5n" in text
    assert (tmp_path / "one" / ".spiceinit").read_text().startswith("set num_threads=1")


def write_codes(path, codes_by_frame, vdd=1.8, periods=runs.EXTENDED_PERIODS):
    """Write a table with a valid pulse and a dout_ext word for each frame."""
    names = ["time", "v(valid)"] + [f"v(dout_ext{bit})" for bit in range(15)]
    rows = []
    frame = periods * 2 * HALF
    for index, code in enumerate(codes_by_frame):
        start = runs.FIRST_FRAME + (index + 1) * frame
        bits = [vdd if code >> bit & 1 else 0.0 for bit in range(15)]
        previous = [0.0] * 15 if index == 0 else [vdd if codes_by_frame[index - 1] >> bit & 1 else 0.0
                                                     for bit in range(15)]
        rows.append([start - 10e-9, 0.0] + previous)
        rows.append([start + 2 * HALF, 0.0] + bits)
        rows.append([start + 2 * HALF + 1e-9, vdd] + bits)
        rows.append([start + 4 * HALF, vdd] + bits)
        rows.append([start + 4 * HALF + 1e-9, 0.0] + bits)
    with open(path, "w") as table:
        table.write(" ".join(names) + "\n")
        for row in rows:
            table.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def test_extended_codes_in_frame_order(tmp_path):
    write_codes(tmp_path / "run.txt", [16384, 100, 32767])
    assert runs.extended_codes(tmp_path, 1.8, 3) == [16384, 100, 32767]
    assert runs.extended_codes(tmp_path, 1.8, 2) == [16384, 100]


def test_extended_codes_missing_or_short_fail(tmp_path):
    write_codes(tmp_path / "run.txt", [5, 6])
    with pytest.raises(RuntimeError):
        runs.extended_codes(tmp_path, 1.8, 3)
    with pytest.raises(FileNotFoundError):
        runs.extended_codes(tmp_path / "none", 1.8, 1)
    (tmp_path / "run.txt").write_text("time v(valid)\n0 0\n")
    with pytest.raises(ValueError):
        runs.extended_codes(tmp_path, 1.8, 1)
