"""Table reader and decoding tests"""

import numpy as np
import pytest

from adctools import frames, settling, waves


def write(path, text):
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    table = waves.read_table(write(tmp_path / "t.txt", "time a b\n0 1 2\n1e-9 3 4\n"), ["a"])
    assert table["b"][1] == 4
    assert waves.value_at(table["time"], table["a"], 0.5e-9) == pytest.approx(2)


def test_garbled_or_missing_tables_raise(tmp_path):
    with pytest.raises(ValueError):
        waves.read_table(write(tmp_path / "e.txt", ""))
    with pytest.raises(ValueError):
        waves.read_table(write(tmp_path / "h.txt", "time a\n"))
    with pytest.raises(ValueError):
        waves.read_table(write(tmp_path / "s.txt", "time a\n0 1\n1 x\n"))
    with pytest.raises(ValueError):
        waves.read_table(write(tmp_path / "n.txt", "time a\n0 1 2\n"))
    with pytest.raises(ValueError):
        waves.read_table(write(tmp_path / "c.txt", "time a\n0 1\n"), ["b"])
    with pytest.raises(FileNotFoundError):
        waves.read_table(tmp_path / "absent.txt")


def test_rising_edges_only():
    time = np.arange(6.0)
    values = np.array([0, 1, 0, 0, 1, 1.0])
    assert waves.rising_edges(time, values, 0.5) == pytest.approx([0.5, 3.5])


def bus_table(words, vdd=1.8, width=10):
    """One valid pulse per word, the word held around it."""
    time, valid, bits = [], [], {f"dout{b}": [] for b in range(width)}
    for index, word in enumerate(words):
        for offset, pulse in ((0.0, 0), (10e-9, 0), (11e-9, 1), (300e-9, 1), (301e-9, 0)):
            time.append(index * 1e-6 + offset)
            valid.append(pulse * vdd)
            for b in range(width):
                bits[f"dout{b}"].append(vdd if word >> b & 1 else 0.0)
    table = {"time": np.array(time), "valid": np.array(valid)}
    table.update({name: np.array(level) for name, level in bits.items()})
    return table


def test_codes_at_valid_reads_each_word():
    codes = [code for _, code in frames.codes_at_valid(bus_table([5, 1000, 512]), 1.8)]
    assert codes == [5, 1000, 512]


def test_codes_between_levels_or_absent_raise():
    table = bus_table([3])
    table["dout1"] = table["dout1"] * 0.5
    with pytest.raises(ValueError):
        frames.codes_at_valid(table, 1.8)
    table = bus_table([3])
    table["valid"] = table["valid"] * 0
    with pytest.raises(ValueError):
        frames.codes_at_valid(table, 1.8)


def test_settling_error_share_of_step():
    assert settling.settling_error_pct(0.0, 0.3996, 0.4) == pytest.approx(0.1)
    assert settling.settling_error_pct(0.4, 0.0004, 0.0) == pytest.approx(0.1)
    assert settling.settling_error_pct(-0.2, 0.1999, 0.2) == pytest.approx(0.025)
    with pytest.raises(ValueError):
        settling.settling_error_pct(0.1, 0.1, 0.11)


def test_worst_in_both_orders():
    assert settling.worst([0.01, 0.03]) == 0.03
    assert settling.worst([0.03, 0.01]) == 0.03
    with pytest.raises(ValueError):
        settling.worst([])
