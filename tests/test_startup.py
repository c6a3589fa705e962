"""Start-up time tests"""

import pytest

from adctools import startup


def test_amplify_ends_follow_the_frame():
    half = 1 / 3e6 / 2
    instants = startup.amplify_ends(2e-6, 2, half, before=0)
    assert len(instants) == 18
    assert instants[0] == pytest.approx(2e-6 + 8 * half)
    assert instants[9] == pytest.approx(2e-6 + 24 * half + 8 * half)


def test_settle_time_is_the_last_entry_into_the_window():
    instants = [1.0, 2.0, 3.0, 4.0]
    assert startup.settle_time(instants, [0.1, 0.01, 0.03, 0.0], 0.025) == 4.0
    assert startup.settle_time(instants, [0.1, 0.01, 0.02, 0.0], 0.025) == 2.0
    assert startup.settle_time(instants, [-0.1, -0.01, -0.02, 0.0], 0.025) == 2.0
    assert startup.settle_time(instants, [0.0, 0.0, 0.0, 0.0], 0.025) == 1.0


def test_unsettled_or_garbled_runs_raise():
    with pytest.raises(ValueError):
        startup.settle_time([1.0, 2.0], [0.0, 0.03], 0.025)
    with pytest.raises(ValueError):
        startup.settle_time([1.0, 2.0], [0.0], 0.025)
    with pytest.raises(ValueError):
        startup.settle_time([2.0, 1.0], [0.0, 0.0], 0.025)
    with pytest.raises(ValueError):
        startup.settle_time([], [], 0.025)
