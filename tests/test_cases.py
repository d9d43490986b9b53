import cmath
import math

from vmps import cases

CASE = cases.cases()[0]


def test_committed_case_files_match_the_generator(tmp_path):
    cases.main(["--out", str(tmp_path)])
    for case in cases.cases():
        committed = (cases.CASES_DIR / f"{case.name}.txt").read_text()
        assert committed == (tmp_path / f"{case.name}.txt").read_text(), case.name


def test_qaf_null_and_trim_directions():
    below = cases.Case("probe", 7.0, 9.0)
    i, q = cases.qaf(7, 9, below)
    assert abs(math.degrees(cmath.phase(q / i)) - 90) < 1e-9
    assert abs(abs(i) - abs(q)) < 1e-12
    # a higher RS1 code raises the I/Q angle, a higher RC code lowers the I gain
    i_up, q_up = cases.qaf(8, 9, below)
    assert abs(math.degrees(cmath.phase(q_up / i_up)) - 91.5) < 1e-9
    i_rc, q_rc = cases.qaf(7, 10, below)
    assert abs(20 * math.log10(abs(i_rc) / abs(q_rc)) + 0.25) < 1e-9


def test_detector_falls_30_mv_per_db():
    amplitude = cases.DET_REF_AMPLITUDE
    assert abs(cases.detector(amplitude) - cases.DET_LEVEL_AT_REF) < 1e-12
    assert abs(cases.detector(amplitude * 10 ** (1 / 20)) - (cases.DET_LEVEL_AT_REF - 0.030)) < 1e-12
    assert cases.detector(0.0) == cases.DET_TOP
    points = cases.detector_table()
    assert points[0] == (0.0, cases.DET_TOP)
    assert all(b[0] > a[0] for a, b in zip(points, points[1:]))


def test_trip_case_exceeds_one_step():
    phase, gain = cases.step_levels(CASE)
    trip = next(case for case in cases.cases() if case.name == "trip").trip
    assert trip > phase and trip > gain
    # one RS1 step of 1.5 deg at the phase step's drive is about 0.23 dB, or 6.8 mV
    assert 6e-3 < phase < 7.5e-3
