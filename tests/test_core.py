"""Core run writer tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from adctools import codes, core, records, trim

HALF = core.HALF
VDD = 1.8


def conversion(**changes):
    base = dict(vin=0.15, gtrim=16, otrim=8, forced=None, ext=False)
    base.update(changes)
    return base


def test_forced_first_decision_moves_the_dac_to_the_force_enables():
    plain = core.phi2_set(7)
    assert plain["en2_cmp"] and not plain["en2_forcep"] and not plain["en2_forcen"]
    plus = core.phi2_set(7, 1)
    assert not plus["en2_cmp"] and plus["en2_forcep"] and not plus["en2_forcen"]
    minus = core.phi2_set(7, -1)
    assert not minus["en2_cmp"] and minus["en2_forcen"] and not minus["en2_forcep"]
    zero = core.phi2_set(7, 0)
    assert not zero["en2_cmp"] and not zero["en2_forcep"] and not zero["en2_forcen"]

    # Only A1 is forced
    assert core.phi2_set(9, 1) == core.phi2_set(9)


def test_decision_instants_of_a_normal_and_an_extended_frame():
    chain = [conversion(), conversion(ext=True)]
    halves = core.conversion_schedule(chain)
    assert len(halves) == len(core.STARTUP) + core.NORMAL_HALVES + core.EXTENDED_HALVES + 2
    instants = core.decision_instants(halves, chain)
    assert [len(found) for found in instants] == [codes.BITS, codes.EXT_BITS]

    # D1 is read before the edge that ends half phase 6 of its frame
    first_frame = len(core.STARTUP) * HALF
    assert instants[0][0] == pytest.approx(first_frame + 7 * HALF - core.READ_BEFORE)

    # The last decision is read in half phase 0 of the next frame
    second_frame = first_frame + core.NORMAL_HALVES * HALF
    assert instants[0][-1] == pytest.approx(second_frame + HALF - core.READ_BEFORE)
    assert instants[1][0] == pytest.approx(second_frame + 7 * HALF - core.READ_BEFORE)
    end = second_frame + core.EXTENDED_HALVES * HALF
    assert instants[1][-1] == pytest.approx(end + HALF - core.READ_BEFORE)


def test_enables_change_two_nanoseconds_after_their_edge():
    chain = [conversion(forced=1)]
    halves = core.conversion_schedule(chain)
    waves = core.enable_waves(halves, chain)

    # en2_forcep rises at the rising edge before A1 and falls at the one after
    initial, changes = waves["en2_forcep"]
    assert initial == "0"
    rises = [time for time, level in changes if level == "{vdd}"]
    falls = [time for time, level in changes if level == "0"]
    start = len(core.STARTUP) * HALF
    assert rises[0] == pytest.approx(start + 6 * HALF + core.ENABLE_DELAY)
    after = [time for time in falls if time > rises[0]]
    assert after[0] == pytest.approx(start + 8 * HALF + core.ENABLE_DELAY)


def test_decisions_read_from_the_latches():
    time = [0.0, 1e-6, 2e-6, 3e-6]
    table = {"time": time, "v(hi)": [1.8, 1.8, 0.0, 1.8], "v(lo)": [0.0, 0.0, 1.8, 1.8]}
    assert core.decisions_at(table, [0.5e-6, 2e-6, 3e-6], VDD) == [1, -1, 0]
    assert core.decisions_at(table, [2e-6, 0.5e-6], VDD) == [-1, 1]


def test_schedule_on_the_wrong_clock_level_fails():
    with pytest.raises(ValueError):
        core.check_schedule([(0, 0), (0, 0)])


def test_chain_rejects_bad_conversions(tmp_path):
    with pytest.raises(ValueError):
        core.convert_chain("* header", "cells.spice", tmp_path, [conversion(gtrim=32)], VDD, 1e-3, "t")
    with pytest.raises(ValueError):
        core.convert_chain("* header", "cells.spice", tmp_path, [conversion(forced=2)], VDD, 1e-3, "t")


def test_deck_holds_every_enable_and_the_input(tmp_path):
    chain = [conversion(vin=-0.2)]
    halves = core.conversion_schedule(chain)
    path = core.write_deck(tmp_path, "* header", "cells.spice", chain, halves,
                           ".option reltol=1e-3", core.DECISION_SAVES, "test deck")
    text = path.read_text()
    for name in core.PHI1 + core.PHI2 + core.TRIMS:
        assert f"\nv{name} {name}_source 0 PWL(" in text
    assert "vvinp vinp_source 0 PWL(0 0.750000)" in text
    assert "vvinn vinn_source 0 PWL(0 0.950000)" in text
    assert f"tran 1n {len(halves) * HALF * 1e6:.4f}u 0 5n" in text
    assert (tmp_path / ".spiceinit").exists()


def test_committed_enable_fixtures_match_their_generator(tmp_path):
    fixture = Path(__file__).resolve().parent.parent / "benches" / "fixture"
    subprocess.run([sys.executable, str(fixture / "core_enables.py"), str(tmp_path)], check=True)
    for name in ("core_enables.sp", "settling_enables.sp", "core_start.sp", "macro_start.sp"):
        assert (tmp_path / name).read_text() == (fixture / name).read_text()


def test_stretched_half_phases_move_every_later_edge():
    halves = [(0, 0), (1, 0), (0, 0), (1, 0)]
    lengths = [1, 2, 1, 1]
    starts = core.half_starts(len(halves), lengths)
    assert starts == pytest.approx([0, HALF, 3 * HALF, 4 * HALF, 5 * HALF])
    initial, changes = core.clock_wave(starts)
    assert initial == "0"
    assert changes == [(0, "{vdd}"), (starts[1], "0"), (starts[2], "{vdd}"), (starts[3], "0")]
    waves = core.enable_waves(halves, [dict(forced=None)], lengths)
    rsta_changes = waves["en1_rsta"][1]
    assert rsta_changes[0][0] == pytest.approx(starts[1] + core.ENABLE_DELAY)


def test_strobe_marks_follow_stretched_edges():
    starts = core.half_starts(4, [1, 3, 1, 1])
    text = core.strobe_marks(starts)
    assert f"{(starts[2] + core.MARK_WINDOW[0]) * 1e9:.4f}n" in text
    assert f"{(2 * HALF + core.MARK_WINDOW[0]) * 1e9:.4f}n" not in text


def test_procedure_chain_starts_with_a_dropped_normal_conversion():
    plan = [dict(vin=0.15, gtrim=0, otrim=8, forced=0), dict(vin=0.15, gtrim=0, otrim=8, forced=1)]
    chain = core.procedure_chain(plan)
    assert len(chain) == 3
    assert chain[0] == core.WARM_UP and not chain[0]["ext"]
    assert all(conversion["ext"] for conversion in chain[1:])
    assert [conversion["forced"] for conversion in chain[1:]] == [0, 1]
    halves = core.conversion_schedule(chain)
    instants = core.decision_instants(halves, chain)
    assert [len(found) for found in instants] == [10, 15, 15]


def replay_setup(tmp_path, monkeypatch, codes):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    (tmp_path / "cells.spice").write_text("* cells\n")
    record = tmp_path / "record.txt"
    deck, _ = core.chain_deck("* header", str(tmp_path / "cells.spice"), tmp_path / "probe" / "tester",
                              core.procedure_chain(trim.plan()), 1e-4, "tester procedure on the analog core")
    records.write(record, "t", "g", dict(fingerprint=records.fingerprint(deck), codes=codes))
    return record


def test_replayed_procedure_takes_the_recorded_codes(tmp_path, monkeypatch):
    record = replay_setup(tmp_path, monkeypatch, "19458 19403 19458 19513 16447 16329")
    chosen, count = core.tester_procedure("* header", str(tmp_path / "cells.spice"), tmp_path / "run",
                                          VDD, 1e-4, "test", record=record, replay=True)
    assert (chosen["gtrim"], chosen["otrim"], count) == (16, 8, 6)


def test_replay_of_a_record_from_another_deck_fails(tmp_path, monkeypatch):
    record = replay_setup(tmp_path, monkeypatch, "19458 19403 19458 19513 16447 16329")
    with pytest.raises(RuntimeError):
        core.tester_procedure(".temp 85", str(tmp_path / "cells.spice"), tmp_path / "run",
                              VDD, 1e-4, "test", record=record, replay=True)
