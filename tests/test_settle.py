import math

import pytest

from vmps import measure
from vmps.measure import MeasureError


def approach(tau, stop=2e-6, step=1e-9, final=0.78, start=0.0):
    times = [n * step for n in range(int(stop / step) + 1)]
    return times, [final + (start - final) * math.exp(-t / tau) for t in times]


@pytest.mark.parametrize("tau", [50e-9, 125e-9])
def test_settle_time_known_answer(tau):
    times, values = approach(tau)
    settled, final = measure.settle_time(times, values, 1e-3, 200e-9)
    # 0.78 V decays to 1 mV after tau ln(780)
    assert settled == pytest.approx(tau * math.log(780), abs=2e-9)
    assert final == pytest.approx(0.78, abs=1e-4)


def test_settle_time_of_a_falling_level():
    times, values = approach(100e-9, final=0.2, start=1.0)
    settled, _ = measure.settle_time(times, values, 1e-3, 200e-9)
    assert settled == pytest.approx(100e-9 * math.log(800), abs=2e-9)


def test_settle_time_still_moving_fails():
    times, values = approach(1e-6)
    with pytest.raises(MeasureError):
        measure.settle_time(times, values, 1e-3, 200e-9)


@pytest.mark.parametrize("bad", [([0.0, 1.0], [0.0, 1.0]), ([n * 1e-9 for n in range(20)], [0.0] * 19),
                                 ([n * 1e-9 for n in range(20)], [float("nan")] * 20)])
def test_settle_time_garbled_input_fails(bad):
    with pytest.raises(MeasureError):
        measure.settle_time(*bad, 1e-3, 5e-9)
