import cmath
import math

import pytest

from vmps import measure, model, records


def printed(states=32, clocks=171, extra=""):
    lines = ["trace 0 8 8", "coarse 0 2", "decision 5 tone 1 0", "decision 15 coarse 0 1",
             "coarse 15 1", "undecided 19 rs1", "decision 37 rs1 1 0", "decision 67 rc 0 1",
             "decision 171 rc_limit 1 0", "trace 171 9 7", f"cal_clocks = {clocks}", "cal_done = 1",
             "cal_error = 0", "trim_rs1_code = 9", "trim_rc_code = 7", "trim_cp_code = 1",
             "iq i 31.0 0.5", "iq q 0.5 31.0"]
    for k in range(states):
        lines.append(f"state max {k} {math.cos(k * math.pi / 16):.6f} {math.sin(k * math.pi / 16):.6f}")
        lines.append(f"state backoff {k} {0.3 * math.cos(k * math.pi / 16):.6f} "
                     f"{0.3 * math.sin(k * math.pi / 16):.6f}")
    return "\n".join(lines) + "\n" + extra


# TESTBENCH OUTPUT

def test_calibration_known_answer():
    result = model.parse_calibration(printed())
    assert result.clocks == 171 and result.done == 1 and result.error == 0
    assert result.trims == {"rs1": 9, "rc": 7, "cp": 1} and result.coarse == 1
    assert result.decisions[3] == (67, "rc", 0, 1)
    assert result.decisions[-1] == (171, "rc_limit", 1, 0)
    assert result.undecided == [(19, "rs1")]
    assert result.traces[-1] == (171, 9, 7)
    assert result.coarse_traces == [(0, 2), (15, 1)]
    gain, phase = measure.iq_imbalance(result.iq["i"], result.iq["q"])
    assert abs(gain) < 1e-9 and abs(phase) < 1e-9
    assert measure.rms_errors([result.states["max"][k] for k in range(32)])[0] < 1e-3


def test_calibration_ignores_simulator_chatter():
    text = "VCD info: dumpfile\n" + printed() + "tb_cal.sv:90: $finish called at 4300000 (1ps)\n"
    assert model.parse_calibration(text).clocks == 171


@pytest.mark.parametrize("bad", ["cal_done = 2", "cal_clocks = many", "trim_rs1_code = 16",
                                 "iq i 1.0", "state max 40 1 0", "state max 3 1 0",
                                 "decision 5 gain 1 0", "iq q nan 0", "trim_cp_code = 4",
                                 "coarse 15", "undecided 19 phase"])
def test_calibration_garbled_line_fails(bad):
    with pytest.raises(model.ModelError):
        model.parse_calibration(printed() + bad + "\n")


def test_calibration_missing_state_fails():
    with pytest.raises(model.ModelError, match="state"):
        model.parse_calibration(printed(states=31))


def test_calibration_missing_scalar_fails():
    text = "\n".join(line for line in printed().splitlines() if not line.startswith("cal_error"))
    with pytest.raises(model.ModelError, match="cal_error"):
        model.parse_calibration(text)


def test_calibration_without_coarse_code_fails():
    text = "\n".join(line for line in printed().splitlines() if not line.startswith("trim_cp_code"))
    with pytest.raises(model.ModelError, match="trim_cp_code"):
        model.parse_calibration(text)


def test_calibration_timeout_fails():
    with pytest.raises(model.ModelError, match="clock limit"):
        model.parse_calibration(printed() + "cal_timeout = 1\n")


# PARAMETER FILE

def synthetic_records():
    rotate = cmath.exp(0.5j * math.pi)
    return {
        "qaf_rs1": [(code, 0.4 + 0.01 * code, 0.4 * rotate) for code in range(16)],
        "qaf_rc": [(code, 0.4 - 0.01 * code, 0.4 * rotate) for code in range(16)],
        "qaf_corner": [(rs1, rc, 0.4 + 0j, 0.4j) for rs1, rc in model.CORNER_CODES],
        "seg_i": [(k, complex(0.01 * (k + 1), 0.001)) for k in range(10)],
        "seg_q": [(k, complex(0.001, 0.01 * (k + 1))) for k in range(10)],
        "b0_i": 0.5 + 0.01j, "b0_q": 0.5 - 0.01j, "buf": -1.4 + 0.2j,
        "det_a": [(0.0, 1.40), (0.06, 0.88), (0.08, 0.78)],
        "det_b": [(0.0, 1.38), (0.06, 0.87), (0.08, 0.77)],
        "det_reset": 0.94, "det_tau": 7.6e-9, "det_droop": 0.5,
        "cmp_trip": -3e-7, "cmp_noise": 4.4e-5, "cmp_common": 0.74, "drive": 0.0826,
        "cmp_resolve": [(0.74, 2e-4, 6.1e-9)],
    }


def test_parameter_file_reads_back():
    text = model.parameter_text(synthetic_records())
    found = model.read_parameters(text)
    assert found["qaf_rs1"][3] == pytest.approx([3, 0.43, 0.0, 0.0, 0.4])
    assert found["qaf_corner"][1][:2] == [0, 15]
    assert found["seg_q"][9] == pytest.approx([9, 0.001, 0.1])
    assert found["buf"] == [pytest.approx([-1.4, 0.2])]
    assert found["det_b"][0] == [0.0, 1.38]
    assert found["cmp_noise"] == [pytest.approx([4.4e-5])]
    assert found["cmp_resolve"] == [pytest.approx([0.74, 2e-4, 6.1e-9])]
    assert "0.05, 0.1, 0.2, 0.5, 1, 2, 5 mV" in text
    assert "qaf_cp" not in found
    assert sum(1 for line in text.splitlines() if line and not line.startswith("#")) == 16 + 16 + 4 + 20 + 3 + 6 + 5 + 1


def test_parameter_file_coarse_ratios_read_back():
    records_ = synthetic_records()
    records_["qaf_cp"] = [(0, 0.99 - 0.1j, 0.99 + 0.1j), (3, 0.99 + 0.05j, 0.99 - 0.05j)]
    found = model.read_parameters(model.parameter_text(records_))
    assert found["qaf_cp"][1] == pytest.approx([3, 0.99, 0.05, 0.99, -0.05])


@pytest.mark.parametrize("change, message", [
    (lambda r: r.update(cmp_resolve=[]), "cmp_resolve"),
    (lambda r: r.update(cmp_resolve=[(0.8, 2e-4, 6e-9), (0.7, 2e-4, 6e-9)]), "ascending"),
    (lambda r: r.update(cmp_resolve=[(0.8, 2e-4, 0.0)]), "positive time"),
    (lambda r: r.update(qaf_cp=[(4, 1 + 0j, 1 + 0j)]), "qaf_cp"),
    (lambda r: r.update(qaf_cp=[(1, 1 + 0j, 1 + 0j), (1, 1 + 0j, 1 + 0j)]), "qaf_cp"),
])
def test_parameter_file_bad_comparator_or_coarse_fails(change, message):
    records_ = synthetic_records()
    change(records_)
    with pytest.raises(model.ModelError, match=message):
        model.read_parameters(model.parameter_text(records_))


class Decision:
    def __init__(self, held, valid, out, decision=5e-9):
        self.held = held
        self.valid = valid
        self.out = out
        self.decision = decision


def ladder(trip, band, shift=0.0):
    """Decisions of an ideal comparator on the ladder, each rung in both signs and held
    shifted by shift: a flag where the held difference lies the band or more from the trip
    point, and out high above it."""
    helds = [sign * rung + shift for rung in model.RESOLVE_LADDER for sign in (1, -1)]
    return [Decision(held, abs(held - trip) >= band, held > trip) for held in helds]


def test_resolution_known_answer():
    trip, band, decision = model.resolution(ladder(0.3e-3, 0.15e-3))
    # out switches between +0.2 mV (no flag) and +0.5 mV, read as the midpoint of the last
    # rungs each way that decided, +0.1 and +0.5 mV
    assert trip == pytest.approx(0.3e-3)
    # +0.2 mV is the one rung without a flag, 0.1 mV from the estimate
    assert band == pytest.approx(0.1e-3) and decision == pytest.approx(5e-9)


@pytest.mark.parametrize("trip", [0.75e-3, -0.75e-3])
def test_resolution_offset_either_way(trip):
    found = model.resolution(ladder(trip, 0.01e-3))
    assert found[0] == pytest.approx(trip) and found[1] == 0.0


def test_resolution_offset_past_the_ladder_still_decides():
    trip, band, _ = model.resolution(ladder(8e-3, 0.01e-3))
    assert trip == pytest.approx(max(model.RESOLVE_LADDER)) and band == 0.0


def test_resolution_takes_the_slowest_decision():
    decisions = ladder(0.0, 0.01e-3)
    decisions[7].decision = 9e-9
    assert model.resolution(decisions)[2] == pytest.approx(9e-9)


def test_resolution_late_flag_is_no_decision():
    decisions = ladder(0.0, 0.01e-3)
    late = next(found for found in decisions if found.held == pytest.approx(2e-3))
    late.decision = 30e-9
    assert model.resolution(decisions)[1] == pytest.approx(2e-3)


def test_resolution_without_any_decision():
    decisions = [Decision(held, False, False) for held in (-1e-3, 1e-3)]
    assert model.resolution(decisions) is None


def test_resolution_reads_the_held_differences():
    # Every hold lands 0.3 mV above the asked difference, so a comparator that trips at
    # +0.45 mV held switches between the rungs asked at +0.1 and +0.2 mV.
    trip, band, _ = model.resolution(ladder(0.45e-3, 0.01e-3, shift=0.3e-3))
    assert trip == pytest.approx(0.45e-3)
    assert band == 0.0


def test_resolution_in_the_order_held_not_asked():
    # the asked +0.05 and -0.1 mV rungs held at -0.02 and +0.07 mV
    helds = [-0.02e-3, -0.08e-3, 0.07e-3, 0.12e-3, 0.26e-3, -0.15e-3, 0.45e-3, -0.55e-3]
    decisions = [Decision(held, True, held > 0.1e-3) for held in helds]
    trip, band, _ = model.resolution(decisions)
    assert trip == pytest.approx(0.095e-3) and band == 0.0


def test_resolution_band_about_the_held_trip():
    trip, band, _ = model.resolution(ladder(0.0, 0.15e-3, shift=-0.2e-3))
    # the last decided points each way are held at -0.15 and +0.3 mV, and the undecided
    # ones at -0.1 and 0 mV
    assert trip == pytest.approx(0.075e-3)
    assert band == pytest.approx(0.175e-3)


# LADDER

TABLE = [(0.0, 1.40), (0.06, 0.90), (0.08, 0.85), (0.10, 0.82), (0.12, 0.80)]


def test_hold_amplitudes_give_each_hold_its_own_level():
    tables = {"a": TABLE, "b": [(amplitude, level + 0.002) for amplitude, level in TABLE]}
    (a, b), = model.hold_amplitudes([(0.851, 0.002)], tables)
    # hold A asks 0.850 V and hold B 0.852 V, which its own table gives at 0.08
    assert a == pytest.approx(0.08) and b == pytest.approx(0.08)


def test_ladder_pairs_span_the_levels():
    points, pairs = model.ladder([0.9, 0.8, 0.85])
    assert points == pytest.approx([0.8, 0.85, 0.9])
    assert pairs[0] == (0.8, -model.cmp_decision.PRIME)
    assert len(pairs) == 1 + model.RESOLVE_LEVELS * 2 * len(model.RESOLVE_LADDER)
    assert pairs[1:3] == [(0.8, 0.05e-3), (0.8, -0.05e-3)]


def test_parameter_file_short_table_fails():
    records_ = synthetic_records()
    records_["qaf_rc"] = records_["qaf_rc"][:15]
    with pytest.raises(model.ModelError, match="qaf_rc"):
        model.write_parameters(records_, "/nonexistent/never_written")


@pytest.mark.parametrize("bad", ["seg_i 3 0.1", "buf x 0.2", "det_tau nan", "gain 1 2"])
def test_parameter_file_garbled_line_fails(bad):
    text = model.parameter_text(synthetic_records()) + bad + "\n"
    with pytest.raises(model.ModelError):
        model.read_parameters(text)


def test_detector_points_must_ascend_from_zero():
    records_ = synthetic_records()
    records_["det_b"] = [(0.06, 0.87), (0.0, 1.38)]
    with pytest.raises(model.ModelError, match="det_b"):
        model.read_parameters(model.parameter_text(records_))


def test_segment_code_crosses_one_segment():
    straight, crossed = model.crossed(4).segments()
    assert straight == [1, 1, 1, 1, 0, 1, 1, 1, 1, 1]
    assert crossed == [0, 0, 0, 0, 1, 0, 0, 0, 0, 0]


# MODEL AGAINST TRANSISTORS

def states(offsets_deg=(), rotation_deg=0.0):
    values = []
    for k in range(32):
        error = offsets_deg[k] if k < len(offsets_deg) else 0.0
        values.append(2 * cmath.exp(1j * math.radians(11.25 * k + rotation_deg + error)))
    return values


def test_agreement_ignores_a_common_rotation():
    assert model.agreement_deg(states(rotation_deg=170.0), states()) == pytest.approx(0.0, abs=1e-9)


def test_agreement_known_answer():
    # one state 4 deg off: RMS about the mean is 4 sqrt(31) / 32 deg
    offsets = [4.0] + [0.0] * 31
    expected = 4 * math.sqrt(31) / 32
    assert model.agreement_deg(states(offsets), states()) == pytest.approx(expected, rel=1e-9)
    assert model.agreement_deg(states(), states(offsets)) == pytest.approx(expected, rel=1e-9)


def test_agreement_across_the_wrap():
    # a 180 deg rotation with errors of either sign must not split into two groups
    offsets = [1.0 if k % 2 else -1.0 for k in range(32)]
    assert model.agreement_deg(states(offsets, 180.0), states()) == pytest.approx(1.0, rel=1e-9)


def test_agreement_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        model.agreement_deg(states()[:31], states())
    with pytest.raises(measure.MeasureError):
        model.agreement_deg(states()[:31] + [complex(math.nan, 0)], states())


# CALIBRATION RECORD

FIGURES = "cal_done = {done}\ncal_error = 0\ncal_phase_deg = {phase}\ncal_gain_db = {gain}\n" \
          "cal_clocks = {clocks}\ntrim_rs1_code = 7\ntrim_rc_code = 9\n"


OUTCOME = "cal_done = {done}\ncal_error = {error}\ntrim_rs1_code = 0\ntrim_rc_code = 0\n" \
          "calibration failed: no calibration figure\n"


def write_sample(folder, corner, seed, text):
    run = folder / corner / "spec" / "model" / f"{corner}_sample_{seed}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_cal_record_counts_and_lists_failures(tmp_path):
    write_sample(tmp_path, "tt", 1, FIGURES.format(done=1, phase=0.4, gain=0.05, clocks=171))
    write_sample(tmp_path, "tt", 2, FIGURES.format(done=1, phase=2.6, gain=0.05, clocks=171))
    write_sample(tmp_path, "tt", 3, "error: ngspice ended early\n")
    write_sample(tmp_path, "ss_hot", 1, OUTCOME.format(done=0, error=1))
    write_sample(tmp_path, "ss_hot", 2, FIGURES.format(done=1, phase=0.1, gain=0.45, clocks=171))
    text = records.cal(tmp_path)
    row = next(line for line in text.splitlines() if line.startswith("tt "))
    assert row.split()[:7] == ["tt", "3", "2", "1", "2", "2", "1"]
    row = next(line for line in text.splitlines() if line.startswith("ss_hot "))
    assert row.split()[:10] == ["ss_hot", "2", "1", "1", "0", "1", "0", "0.1", "0.45", "171"]
    assert "- tt, sample 2 at RS1 7, RC 9: cal_phase_deg 2.6 (limit 2)" in text
    assert "- tt, sample 3: run failed (error: ngspice ended early)" in text
    assert "- ss_hot, sample 1 at RS1 0, RC 0: cal_done 0, cal_error 1" in text
    assert "- ss_hot, sample 2 at RS1 7, RC 9: cal_gain_db 0.45 (limit 0.4)" in text
    assert "- tt, sample 1" not in text


def test_cal_record_converged_sample_without_figures_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, OUTCOME.format(done=1, error=0))
    text = records.cal(tmp_path)
    assert "- tt, sample 1: run failed" in text
    assert next(line for line in text.splitlines() if line.startswith("tt ")).split()[2] == "0"


def test_cal_record_without_runs_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.cal(tmp_path)
    (tmp_path / "tt" / "spec" / "model").mkdir(parents=True)
    with pytest.raises(records.RecordError):
        records.cal(tmp_path)


# DETECTOR AND COMPARATOR DECKS

def approach(tau, start=10e-9, stop=60e-9, level=0.95, final=0.76, ripple=2e-3):
    times, values = [], []
    step = 5e-12
    for n in range(int(stop / step) + 1):
        t = n * step
        settled = final + (level - final) * math.exp(-max(0.0, t - start) / tau)
        values.append(settled + ripple * math.sin(2 * math.pi * 2.45e9 * t))
        times.append(t)
    return times, values


@pytest.mark.parametrize("tau", [3e-9, 5e-9, 7.5e-9])
def test_settle_tau_known_answer(tau):
    times, values = approach(tau)
    assert model.settle_tau(times, values, 10e-9, 47.5e-9) == pytest.approx(tau, abs=0.15e-9)


def test_settle_tau_rising_level():
    times, values = approach(6e-9, level=0.95, final=1.40)
    assert model.settle_tau(times, values, 10e-9, 47.5e-9) == pytest.approx(6e-9, abs=0.15e-9)


def test_final_level_known_answer():
    # 20 ns time constant over 37.5 ns: 0.153 of the step from 0.95 V is left
    remaining = math.exp(-37.5 / 20)
    held = 0.76 + (0.95 - 0.76) * remaining
    assert model.final_level(held, 0.95, 20e-9, 37.5e-9) == pytest.approx(0.76, abs=1e-9)
    assert model.final_level(0.76, 0.95, 1e-12, 37.5e-9) == pytest.approx(0.76, abs=1e-9)


def test_final_level_of_a_level_that_barely_moves_fails():
    with pytest.raises(measure.MeasureError):
        model.final_level(0.9, 0.95, 100e-9, 37.5e-9)


def test_settle_tau_of_a_flat_level_fails():
    times, values = approach(5e-9, final=0.95)
    with pytest.raises(measure.MeasureError):
        model.settle_tau(times, values, 10e-9, 47.5e-9)


def test_detector_schedule_follows_the_logic():
    lines, windows, stop = model.detector_schedule(0.08, 1.8)
    assert [side for side, *_ in windows] == ["a", "b"] * len(model.FRACTIONS)
    assert [fraction for _, fraction, *_ in windows[::2]] == list(model.FRACTIONS)
    # holds open for 37.5 ns every two clocks, with the logic's 12.5 ns reset
    first = windows[0]
    assert first[2] == pytest.approx(100e-9) and first[3] - first[2] == pytest.approx(37.5e-9)
    assert all(b[2] - a[2] == pytest.approx(50e-9) for a, b in zip(windows, windows[1:]))
    assert stop == pytest.approx(windows[-1][2] + 100e-9)
    assert model.TRACK == pytest.approx(25e-9)
    reset = [float(word[:-1]) for word in lines["reset"].split()[::2]]
    assert reset[1:5] == pytest.approx([100.0, 100.08, 112.5, 112.58])
    assert lines["clock"] == "0.0000n 0"


def test_comparator_lines():
    text = "offset_mv_cm074 = -1.2304e+00\nnoise_estimate_mv_rms_cm074 = 0.0439\nnote = text\n"
    assert model.measure_lines(text) == {"offset_mv_cm074": -1.2304, "noise_estimate_mv_rms_cm074": 0.0439}


@pytest.mark.parametrize("first, second", [((2.6, 0.05), (0.4, 0.3)), ((0.4, 0.3), (2.6, 0.05))])
def test_cal_record_worst_in_either_order(tmp_path, first, second):
    for seed, (phase, gain) in enumerate((first, second), 1):
        write_sample(tmp_path, "ff_cold", seed, FIGURES.format(done=1, phase=phase, gain=gain, clocks=150 + seed))
    row = next(line for line in records.cal(tmp_path).splitlines() if line.startswith("ff_cold "))
    assert row.split()[7:] == ["2.6", "0.3", "152"]


# DRIFT RECORD

DRIFT = "cal_done = {done}\nrms_phase_at_m40_deg = {cold}\nrms_phase_at_27_deg = 0.7\nrms_phase_at_125_deg = {hot}\n"


def write_drift(folder, corner, text):
    run = folder / corner / "spec" / "drift" / corner
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_drift_record_rows_and_misses(tmp_path):
    write_drift(tmp_path, "tt_27", DRIFT.format(done=1, cold=0.9, hot=2.6))
    write_drift(tmp_path, "ss_m40", DRIFT.format(done=0, cold=0.5, hot=0.5))
    write_drift(tmp_path, "ff_125", "error: ngspice ended early\n")
    text = records.drift(tmp_path)
    assert next(line for line in text.splitlines() if line.startswith("tt ")).split() == \
        ["tt", "27", "C", "0.9", "0.7", "2.6"]
    assert "- tt, calibrated at 27 C, run at 125 C: 2.6 deg" in text
    assert "- tt, calibrated at 27 C, run at -40 C" not in text
    assert "- ss_m40: no figure (cal_done 0.0)" in text
    assert "- ff_125: no figure (cal_done none)" in text


def test_drift_record_without_runs_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.drift(tmp_path)
