import cmath
import math
import re
import subprocess
from pathlib import Path

import pytest

from vmps import cases

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^(out|sum) (\w+) (\S+) (\S+)$|^(\w+) = (\S+)$", re.M)


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(path), "model/vmps_model.sv",
                             "model/tb_model.sv"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return path


def run(program, params, *plusargs):
    return subprocess.run(["vvp", "-n", str(program), f"+params={params}", *plusargs],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(text):
    values = {}
    for kind, name, re_text, im_text, key, value in LINE.findall(text):
        if kind:
            values[f"{kind} {name}"] = complex(float(re_text), float(im_text))
        else:
            values[key] = value
    return values


def interpolated_level(amplitude):
    points = cases.detector_table()
    for (a0, l0), (a1, l1) in zip(points, points[1:]):
        if amplitude <= a1:
            return l0 + (l1 - l0) * (amplitude - a0) / (a1 - a0)
    raise AssertionError("amplitude past the table")


CASE = cases.cases()[0]


def test_transfers_and_detector_known_answers(program, tmp_path):
    params = tmp_path / "perfect.txt"
    params.write_text(cases.parameter_text(CASE))
    result = run(program, params, "+rs1=3", "+rc=12")
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)

    codes = {"i_only": cases.I_ONLY, "q_only": (cases.I_ONLY[1], cases.I_ONLY[0]),
             "difference": (cases.EQUAL, cases.EQUAL_NEG), "state_9": ((-1, 0, 21), (1, 1, 29))}
    for name, (code_i, code_q) in codes.items():
        expected = cases.summed(code_i, code_q, 3, 12, CASE)
        assert abs(values[f"sum {name}"] - expected) < 1e-7 * abs(expected), name
        assert abs(values[f"out {name}"] - cases.BUFFER_GAIN * expected) < 1e-7 * abs(expected), name

    # I-only held on a after 25 ns of settling from reset, then 38.5 ns of droop
    amplitude = cases.TONE_V / 2 * abs(cases.summed(*cases.I_ONLY, 3, 12, CASE))
    target = interpolated_level(amplitude)
    held = target + (cases.DET_RESET - target) * math.exp(-25e-9 / cases.DET_TAU)
    assert float(values["va_held"]) == pytest.approx(held, abs=1e-6)
    assert float(values["va_later"]) - float(values["va_held"]) == pytest.approx(
        cases.DET_DROOP * 38.5e-9, abs=1e-9)
    assert float(values["vb_held"]) == pytest.approx(
        cases.DET_TOP + (cases.DET_RESET - cases.DET_TOP) * math.exp(-25e-9 / cases.DET_TAU), abs=1e-6)
    assert values["faults_valid"] == "0"


def test_comparator_decides_within_its_time(program, tmp_path):
    params = tmp_path / "perfect.txt"
    params.write_text(cases.parameter_text(CASE))
    result = run(program, params)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    # valid only after the decision time and while the clock is high; the latch keeps its state
    assert values["cmp_valid_early"] == "0"
    assert values["cmp_out_louder_on_a"] == "1"
    assert values["cmp_valid_decided"] == "1"
    assert values["cmp_valid_clock_low"] == "0" and values["cmp_out_clock_low"] == "1"
    # a clock that falls before the decision time ends leaves no decision and the old state
    assert values["cmp_valid_cut"] == "0" and values["cmp_out_cut"] == "1"
    assert values["cmp_out_louder_on_b"] == "0" and values["cmp_valid_louder_on_b"] == "1"


def test_comparator_below_its_resolution_never_decides(program, tmp_path):
    case = next(case for case in cases.cases() if case.name == "no_decision")
    params = tmp_path / "no_decision.txt"
    params.write_text(cases.parameter_text(case))
    result = run(program, params)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    for name in ("cmp_valid_early", "cmp_valid_decided", "cmp_valid_cut", "cmp_valid_louder_on_b"):
        assert values[name] == "0", name
    assert values["cmp_out_louder_on_a"] == "x"


def test_coarse_code_turns_both_nodes(program, tmp_path):
    params = tmp_path / "perfect.txt"
    params.write_text(cases.parameter_text(CASE))
    found = {}
    for cp in (0, 2, 3):
        result = run(program, params, f"+cp={cp}")
        assert result.returncode == 0, result.stdout + result.stderr
        found[cp] = figures(result.stdout)
    for cp in (0, 3):
        for name, (code_i, code_q) in (("i_only", cases.I_ONLY), ("difference", (cases.EQUAL, cases.EQUAL_NEG))):
            expected = cases.summed(code_i, code_q, 8, 8, CASE, cp=cp)
            assert abs(found[cp][f"sum {name}"] - expected) < 1e-7 * abs(expected), (cp, name)
    # one coarse step raises the I/Q angle by its own step; the leaks move it by a few hundredths of a degree
    def angle(values):
        return math.degrees(cmath.phase(values["sum q_only"] / values["sum i_only"]))
    assert angle(found[3]) - angle(found[2]) == pytest.approx(cases.COARSE_STEP_DEG, abs=0.05)
    assert angle(found[0]) - angle(found[2]) == pytest.approx(-2 * cases.COARSE_STEP_DEG, abs=0.1)


def test_invalid_control_gives_no_number(program, tmp_path):
    params = tmp_path / "perfect.txt"
    params.write_text(cases.parameter_text(CASE))
    result = run(program, params)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    for name in ("invalid_segment", "unknown_b0"):
        assert math.isnan(values[f"out {name}"].real) and math.isnan(values[f"sum {name}"].imag)
    assert values["faults_segment"] == "1"
    assert values["faults_unknown"] == "2"
    assert values["va_unpowered"] == "nan"
    assert values["cmp_out_unpowered"] == "x"
    assert values["faults_unpowered"] == "4"


def test_trim_interaction_from_the_corners(program, tmp_path):
    # a QAF whose log transfer carries a cross term k (RS1 - 8)(RC - 8), which the
    # corners must restore between the two single-trim tables
    cross = {"i": 0.004 + 0.003j, "q": -0.002 + 0.005j}

    def crossed(rs1, rc, case):
        i, q = cases.qaf(rs1, rc, case)
        return (i * cmath.exp(cross["i"] * (rs1 - 8) * (rc - 8)),
                q * cmath.exp(cross["q"] * (rs1 - 8) * (rc - 8)))

    text = cases.parameter_text(CASE, crossed)
    expected = {point: cases.summed(*cases.I_ONLY, *point, CASE, crossed)
                for point in ((3, 12), (15, 0), (11, 4))}
    params = tmp_path / "cross.txt"
    params.write_text(text)
    for (rs1, rc), value in expected.items():
        result = run(program, params, f"+rs1={rs1}", f"+rc={rc}")
        assert result.returncode == 0, result.stdout + result.stderr
        got = figures(result.stdout)["sum i_only"]
        assert abs(got - value) < 1e-7 * abs(value), (rs1, rc)
    # without the corners' correction the model would be off by the cross term
    separable = cases.summed(*cases.I_ONLY, 3, 12, CASE)
    assert abs(expected[(3, 12)] - separable) > 1e-3 * abs(separable)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("qaf_rs1 0 ", "qaf_rs1 0 1.5x", 1), "garbled number"),
    (lambda text: text + "qaf_rs2 0 1 0 1 0\n", "unknown record"),
    (lambda text: re.sub(r"^seg_q 9 .*\n", "", text, flags=re.M), "no seg_q 9"),
    (lambda text: re.sub(r"^qaf_corner 15 0 .*\n", "", text, flags=re.M), "no qaf_corner 15 0"),
    (lambda text: text.replace("buf 1.4 0", "buf 1.4"), "takes 2 fields"),
    (lambda text: text.replace("det_tau 6e-09", "det_tau 6e-09e"), "garbled number"),
    (lambda text: text.replace("cmp_noise 0.0001", "cmp_noise nan"), "garbled number"),
    (lambda text: re.sub(r"^cmp_resolve .*\n", "", text, flags=re.M), "no cmp_resolve"),
    (lambda text: text.replace("cmp_resolve 1.0 ", "cmp_resolve 0.1 ", 1), "levels must rise"),
    (lambda text: text.replace("qaf_cp 3 ", "qaf_cp 4 ", 1), "outside 0..3"),
])
def test_bad_parameter_file_stops(program, tmp_path, change, message):
    params = tmp_path / "bad.txt"
    params.write_text(change(cases.parameter_text(CASE)))
    result = run(program, params)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr


def test_missing_parameter_file_stops(program, tmp_path):
    result = run(program, tmp_path / "none.txt")
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr
