"""Typical header tests"""

import pytest

from adctools.corner import typical_header

PDK = "/opt/pdk/sky130A/libs.tech/combined"
SS_HOT = f"""* ss_hot
.param MC_MM_SWITCH=0
.include {PDK}/continuous/parameters_fet_ss.spice
.include {PDK}/continuous/parameters_res_high.spice
.include {PDK}/continuous/parameters_cap_high.spice
.include {PDK}/continuous/models_fet.spice
.include {PDK}/corners/ss.spice
.include {PDK}/corners/ss/specialized_cells.spice
.include {PDK}/rescap/res_high__cap_high.spice
.include {PDK}/rescap/res_high__cap_high__lin.spice
.option seed=1
.temp 85
.param vdd=1.7
"""


def test_swaps_every_corner_line():
    text = typical_header(SS_HOT)
    assert "parameters_fet_tt.spice" in text
    assert "parameters_res_nom.spice" in text
    assert "parameters_cap_nom.spice" in text
    assert "corners/tt.spice" in text
    assert "corners/tt/specialized_cells.spice" in text
    assert "res_typical__cap_typical.spice" in text
    assert "res_typical__cap_typical__lin.spice" in text
    assert ".temp 27" in text and ".temp 85" not in text
    assert ".param vdd=1.8" in text and "vdd=1.7" not in text
    assert "_ss" not in text and "high" not in text


def test_header_of_another_shape_raises():
    with pytest.raises(ValueError):
        typical_header(SS_HOT.replace(".temp 85\n", ""))
    with pytest.raises(ValueError):
        typical_header(SS_HOT + ".temp 27\n")
    with pytest.raises(ValueError):
        typical_header("")
