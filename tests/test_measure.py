import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

from vmps import measure
from vmps.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def ideal_states(amplitude=2.0, offset_deg=37.0):
    return [amplitude * cmath.exp(1j * math.radians(offset_deg + 11.25 * k)) for k in range(32)]


def test_pure_quadrature_reads_zero():
    # I and Q in exact quadrature, weights cos and sin of each state
    transfers = [complex(math.cos(math.radians(11.25 * k)), math.sin(math.radians(11.25 * k)))
                 for k in range(32)]
    phase, gain, errors = measure.rms_errors(transfers)
    assert phase < 1e-9 and gain < 1e-9
    assert max(abs(e) for e in errors) < 1e-9


def test_common_rotation_and_gain_do_not_count():
    phase, gain, _ = measure.rms_errors(ideal_states(amplitude=0.3, offset_deg=-123.0))
    assert phase < 1e-9 and gain < 1e-9


def test_swapped_iq_is_caught():
    transfers = [complex(h.imag, h.real) for h in ideal_states()]
    phase, _, _ = measure.rms_errors(transfers)
    assert phase > 45.0


def test_reversed_sequence_is_caught():
    phase, _, _ = measure.rms_errors(list(reversed(ideal_states())))
    assert phase > 45.0


def test_factor_of_two_in_one_state():
    transfers = ideal_states()
    transfers[5] *= 2
    _, gain, _ = measure.rms_errors(transfers)
    expected = 20 * math.log10(2) * math.sqrt(31) / 32
    assert gain == pytest.approx(expected, rel=1e-6)


def test_flipped_sign_in_one_state():
    transfers = ideal_states()
    transfers[9] = -transfers[9]
    phase, gain, errors = measure.rms_errors(transfers)
    assert abs(errors[9]) == pytest.approx(180.0)
    assert phase == pytest.approx(180.0 * math.sqrt(31) / 32, rel=1e-6)
    assert gain < 1e-9


def test_known_small_error():
    transfers = ideal_states()
    transfers[3] *= cmath.exp(1j * math.radians(2.0))
    transfers[4] *= cmath.exp(-1j * math.radians(2.0))
    phase, _, errors = measure.rms_errors(transfers)
    assert errors[3] == pytest.approx(2.0) and errors[4] == pytest.approx(-2.0)
    assert phase == pytest.approx(math.sqrt(8 / 32), rel=1e-6)


def test_states_within_counts_a_step_error():
    transfers = ideal_states()
    transfers[7] *= cmath.exp(1j * math.radians(11.25))
    assert measure.states_within(transfers) == 31
    assert measure.states_within(ideal_states()) == 32


def test_states_within_one_flipped_state_costs_one():
    transfers = ideal_states()
    transfers[20] = -transfers[20]
    assert measure.states_within(transfers) == 31


def test_iq_imbalance_perfect_pair_reads_zero():
    gain, phase = measure.iq_imbalance(31 + 0.5j, 0.5 + 31j)
    assert abs(gain) < 1e-9 and abs(phase) < 1e-9
    # the plain angle between the two codes would read 88.15 deg
    naive = math.degrees(cmath.phase((0.5 + 31j) / (31 + 0.5j)))
    assert naive == pytest.approx(88.15, abs=0.01)


def test_iq_imbalance_known_values():
    t_i = 0.8 * cmath.exp(0.3j)
    t_q = t_i * 1.1 * 1j * cmath.exp(1j * math.radians(2.0))
    gain, phase = measure.iq_imbalance(31 * t_i + 0.5 * t_q, 0.5 * t_i + 31 * t_q)
    assert gain == pytest.approx(20 * math.log10(1.1))
    assert phase == pytest.approx(2.0)
    gain, phase = measure.iq_imbalance(31 * t_q + 0.5 * t_i, 0.5 * t_q + 31 * t_i)
    assert gain == pytest.approx(-20 * math.log10(1.1))


def test_worst_band_in_both_orders():
    assert measure.worst_band({2.2e9: 1.0, 2.7e9: 3.0}) == (3.0, 2.7e9)
    assert measure.worst_band({2.2e9: 3.0, 2.7e9: 1.0}) == (3.0, 2.2e9)


def test_lowest_gain_in_both_orders():
    transfers = ideal_states(amplitude=1.0)
    transfers[0] = 0.5 + 0j
    assert measure.lowest_gain_db(transfers) == pytest.approx(-6.0206, abs=1e-3)
    transfers = list(reversed(transfers))
    assert measure.lowest_gain_db(transfers) == pytest.approx(-6.0206, abs=1e-3)


def test_tone_phasor_known_sine():
    frequency = 2.45e9
    times, values = [], []
    t = 0.0
    step = 7e-12
    while t < 5e-9:
        times.append(t)
        values.append(0.3 * math.cos(2 * math.pi * frequency * t + math.radians(40)) + 0.9)
        # uneven steps, as the simulator takes them
        t += step * (1.5 if len(times) % 3 else 0.6)
    phasor = measure.tone_phasor(times, values, frequency, 1e-9, 4.5e-9)
    assert abs(phasor) == pytest.approx(0.3, rel=2e-3)
    assert math.degrees(cmath.phase(phasor)) == pytest.approx(40.0, abs=0.3)


@pytest.mark.parametrize("bad", [
    ideal_states()[:31],
    ideal_states()[:-1] + [complex(float("nan"), 0.0)],
    ideal_states()[:-1] + [0j],
    ideal_states()[:-1] + [1.0],
])
def test_bad_transfers_fail(bad):
    with pytest.raises(MeasureError):
        measure.rms_errors(bad)


def test_tone_phasor_bad_window():
    with pytest.raises(MeasureError):
        measure.tone_phasor([0.0, 1e-9], [0.0, 1.0], 2.45e9, 0.0, 0.1e-9)
    with pytest.raises(MeasureError):
        measure.tone_phasor([0.0, 1e-9], [0.0, 1.0], 2.45e9, 0.0, 3e-9)


def run_cli(path):
    return subprocess.run([sys.executable, "-m", "vmps.measure", str(path)], cwd=ROOT,
                          capture_output=True, text=True)


def test_cli_reads_known_case():
    result = run_cli(CASES / "quadrature_states.csv")
    assert result.returncode == 0, result.stderr
    assert "rms_phase_deg = 0.0000" in result.stdout


@pytest.mark.parametrize("name", ["short_states.csv", "garbled_states.csv", "nan_states.csv",
                                  "missing_states.csv"])
def test_cli_fails_on_bad_input(name):
    result = run_cli(CASES / name)
    assert result.returncode != 0
    assert result.stderr.startswith("error:")


def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "wave"
    path.write_text("".join(f" {k}e-12 {k * 0.5} {k}e-12 {-k}\n" for k in range(5)))
    times, (first, second) = measure.read_wrdata(path, 2, least=5)
    assert times[4] == pytest.approx(4e-12)
    assert first[4] == 2.0 and second[4] == -4.0


@pytest.mark.parametrize("bad", [" 1e-12 0.5 1e-12\n", " 1e-12 0.5 1e-12 x\n"])
def test_read_wrdata_refuses_a_bad_line(tmp_path, bad):
    path = tmp_path / "wave"
    path.write_text(" 0 0 0 0\n" + bad + " 2e-12 1 2e-12 1\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, 2, least=1)


def test_pair_angle_reads_the_quadrature_error():
    i = complex(1, 0)
    for error_deg in (1.5, -0.7):
        q = cmath.rect(1.0, math.radians(90 - error_deg))
        angle = measure.pair_angle_deg(abs(i + q), abs(i - q))
        assert abs(angle - error_deg) < 1e-9
    # the two orders give opposite signs
    q = cmath.rect(1.0, math.radians(88.0))
    assert measure.pair_angle_deg(abs(i - q), abs(i + q)) == pytest.approx(-2.0)


def test_pair_angle_rejects_bad_levels():
    for levels in ((0.0, 1.0), (1.0, -1.0), (float("nan"), 1.0), ("1", 1.0)):
        with pytest.raises(measure.MeasureError):
            measure.pair_angle_deg(*levels)
