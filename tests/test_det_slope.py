import importlib.util
import math
from pathlib import Path

import pytest

from vmps.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("det_slope", ROOT / "benches" / "blocks" / "det_slope.py")
det_slope = importlib.util.module_from_spec(spec)
spec.loader.exec_module(det_slope)

STEP = 5e-12


def wave(function, start, stop):
    times = [start + k * STEP for k in range(int(round((stop - start) / STEP)) + 1)]
    return times, [function(t) for t in times]


def test_average_of_a_ramp_and_of_a_partial_window():
    times, values = wave(lambda t: 2e9 * t, 0.0, 10e-9)
    assert det_slope.average(times, values, 2e-9, 4e-9) == pytest.approx(6.0, rel=1e-6)
    assert det_slope.average(times, values, 2.0025e-9, 2.0075e-9) == pytest.approx(4.01, rel=1e-6)


def test_cycle_mean_removes_the_ripple():
    ripple = lambda t: 0.6 + 0.02 * math.sin(2 * math.pi * 2.45e9 * t)
    times, values = wave(ripple, 0.0, 10e-9)
    for stop in (3e-9, 3.1e-9, 7.77e-9):
        assert det_slope.cycle_mean(times, values, stop) == pytest.approx(0.6, abs=2e-5)


def test_settling_of_a_known_exponential():
    # 200 mV falling with 4 ns: within 1 mV after 4 ns x ln(200)
    tau, start, stop = 4e-9, 0.0, 48e-9
    times, values = wave(lambda t: 0.6 + 0.2 * math.exp(-t / tau), start, stop)
    expected = tau * math.log(0.2 / 1e-3)
    assert det_slope.settling(times, values, start, stop) == pytest.approx(expected, abs=0.2e-9)
    # a step twice as slow settles twice as late
    times, values = wave(lambda t: 0.6 + 0.2 * math.exp(-t / (2 * tau)), start, 2 * stop)
    assert det_slope.settling(times, values, start, 2 * stop) == pytest.approx(2 * expected, abs=0.3e-9)


def test_settling_of_a_rising_level_and_of_a_flat_one():
    times, values = wave(lambda t: 0.6 - 0.1 * math.exp(-t / 3e-9), 0.0, 40e-9)
    assert det_slope.settling(times, values, 0.0, 40e-9) == pytest.approx(3e-9 * math.log(100), abs=0.2e-9)
    times, values = wave(lambda t: 0.6, 0.0, 10e-9)
    assert det_slope.settling(times, values, 0.0, 10e-9) < 0.3e-9


def test_window_outside_the_waveform_fails():
    times, values = wave(lambda t: 0.6, 1e-9, 10e-9)
    with pytest.raises(MeasureError):
        det_slope.average(times, values, 0.0, 2e-9)
    with pytest.raises(MeasureError):
        det_slope.average(times, values, 5e-9, 11e-9)
    with pytest.raises(MeasureError):
        det_slope.average([], [], 0.0, 1e-9)


def test_schedule_steps_the_drive_and_alternates_the_holds():
    amplitudes = {"single_i": 0.08, "single_q": 0.07, "pair_sum": 0.06, "pair_difference": 0.05}
    lines, windows, droop, edges, stop = det_slope.schedule(amplitudes, 1.8)
    assert list(windows) == list(amplitudes)
    ends = [b for pair in windows.values() for _, b in pair]
    assert ends == sorted(ends)
    assert droop[1] - droop[0] == pytest.approx(125e-9)
    assert edges[0] == droop[1] and edges[1] > edges[0] + 2 * det_slope.HOLD and stop > edges[1]
    levels = [float(v) for v in lines["level"].split()[1::2]]
    step = 10 ** (det_slope.STEP_DB / 20)
    assert levels[-2:] == [pytest.approx(0.05 * step), pytest.approx(0.05)]
    assert 0.08 in levels and pytest.approx(0.08 * step) in levels
