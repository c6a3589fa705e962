"""Code assembly tests"""

import pytest

from adctools import codes


def test_assembly_known_words():
    assert codes.assemble([0] * 10) == 512
    assert codes.assemble([1] + [0] * 9) == 768
    assert codes.assemble([-1] + [0] * 9) == 256
    assert codes.assemble([0] * 9 + [1]) == 512
    assert codes.assemble([0] * 8 + [1, 0]) == 513
    assert codes.assemble([1] * 10) == 1023
    assert codes.assemble([-1] * 10) == 0


def test_ideal_algorithm_hits_every_bin_centre():
    for code in range(1024):
        vin = codes.bin_centre(code)
        assert codes.assemble(codes.convert(vin)) == code


def test_ideal_code_sign_and_scale():
    assert codes.ideal_code(0.4) == 768
    assert codes.ideal_code(-0.4) == 256
    assert codes.ideal_code(codes.LSB * 1.5) == 513
    assert codes.ideal_code(2.0) == 1023


def test_worst_error_in_both_orders():
    assert codes.worst_error([0, -3, 1]) == 3
    assert codes.worst_error([1, -3, 0]) == 3
    assert codes.worst_error([2, -1]) == 2
    assert codes.worst_error([-1, 2]) == 2


def test_code_errors_against_inputs():
    inputs = [codes.bin_centre(100), codes.bin_centre(900)]
    assert codes.code_errors([101, 898], inputs) == [1, -2]


def test_bad_inputs_raise():
    with pytest.raises(ValueError):
        codes.assemble([0] * 9)
    with pytest.raises(ValueError):
        codes.assemble([0] * 9 + [2])
    with pytest.raises(ValueError):
        codes.code_errors([1, 2], [0.1])
    with pytest.raises(ValueError):
        codes.worst_error([])
    with pytest.raises(ValueError):
        codes.ideal_code(float("nan"))
