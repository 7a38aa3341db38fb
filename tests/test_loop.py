import numpy as np
import pytest

from dhole import loop


def test_stop_within_one_step():
    stop = 100e-9
    time = np.linspace(0, stop - 0.4 * loop.TIME_STEP, 1001)
    loop.check_stop(time, stop, loop.TIME_STEP, "run")


def test_stop_short_by_two_steps_fails():
    stop = 100e-9
    time = np.linspace(0, stop - 2 * loop.TIME_STEP, 1001)
    with pytest.raises(loop.LoopError, match="stopped at"):
        loop.check_stop(time, stop, loop.TIME_STEP, "run")


def test_settling_step_is_the_slack():
    stop = 1e-6
    time = np.linspace(0, stop - 0.5 * loop.SETTLE_MAX_STEP, 1001)
    loop.check_stop(time, stop, loop.SETTLE_MAX_STEP, "settling run")
    with pytest.raises(loop.LoopError):
        loop.check_stop(time, stop, loop.TIME_STEP, "run")
