"""Sequencer replay tests"""

import numpy as np
import pytest

from adctools import core, replay

HALF = core.HALF
RESET = 0.9e-6
STOP = 1.0e-6 + 2 * 4.0e-6 + 0.5e-6


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return replay.compile_bench(tmp_path_factory.mktemp("replay"))


def changes_only(wave):
    initial, changes = wave
    found, level = [], initial
    for time, new in changes:
        if new != level:
            found.append((time, new))
            level = new
    return initial, found


def test_replayed_enables_match_the_core_benches(image):
    enables, _ = replay.run(image, image.parent, STOP, RESET)
    replayed = replay.enable_waves(enables)

    # Three periods of RST-a up to the frame that starts at 1 us, two frames and the next one's start
    halves = [(half, 0) for half in (0, 1) * 3]
    halves += [(half, index) for index in range(2) for half in range(core.NORMAL_HALVES)]
    halves += [(half, 2) for half in range(4)]
    expected = core.enable_waves(halves, [dict(forced=None)] * 3)
    for name in core.PHI1 + core.PHI2:
        initial, changes = changes_only(expected[name])
        changes = [(time, level) for time, level in changes if time < STOP]
        assert replayed[name][0] == initial, name
        assert [level for _, level in replayed[name][1]] == [level for _, level in changes], name
        assert [time for time, _ in replayed[name][1]] == pytest.approx([time for time, _ in changes], abs=1e-12)


@pytest.mark.parametrize("hi, lo, code", [(1, 0, 1023), (0, 1, 0), (0, 0, 512)])
def test_steady_decisions_give_the_end_and_middle_codes(image, hi, lo, code):
    (image.parent / "steady.txt").write_text(f"0.0 {hi} {lo}\n")
    _, codes = replay.run(image, image.parent, STOP, RESET, "steady.txt")
    assert [found for _, found in codes] == [code, code]
    assert codes[0][0] == pytest.approx(1.0e-6 + 4.0e-6 + 2 * HALF + replay.CLOCK_DELAY, abs=1e-12)


def test_decisions_file_from_crossings(tmp_path):
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    table = {"time": time, "v(hi)": np.array([0.0, 1.8, 1.8, 0.0, 0.0]),
             "v(lo)": np.array([0.0, 0.0, 0.0, 0.0, 1.8])}
    count = replay.write_decisions(tmp_path / "decisions.txt", table, 1.8)
    lines = (tmp_path / "decisions.txt").read_text().split("\n")
    assert count == 5
    assert lines[:5] == ["0.0000 0 0", "0.0000 0 0", "0.5000 1 0", "2.5000 0 0", "3.5000 0 1"]


def test_unknown_or_unparsed_lines_fail():
    with pytest.raises(ValueError):
        replay.parse("enable 0.100 0x1101 00000011101\nreplay: end 10.000\n")
    with pytest.raises(ValueError):
        replay.parse("enable 0.100 001101 00000011101\nwarning: something\nreplay: end 10.000\n")
    with pytest.raises(ValueError):
        replay.parse("enable 0.100 001101 00000011101\n")
