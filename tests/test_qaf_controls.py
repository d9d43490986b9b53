import importlib.util
from pathlib import Path

import pytest

from vmps import bench, codes

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("qaf_trim", ROOT / "benches" / "blocks" / "qaf_trim.py")
qaf_trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(qaf_trim)


@pytest.mark.parametrize("angles, code", [
    ([1.0, 3.0, 5.0, 7.0], 0),
    ([-1.0, 1.0, 3.0, 5.0], 0),
    ([-5.0, -2.5, 0.5, 3.0], 1),
    ([-7.0, -4.0, -1.0, 2.0], 2),
    ([-9.0, -6.0, -3.0, -0.5], 3),
])
def test_coarse_pick_takes_the_last_range_below_the_null(angles, code):
    assert qaf_trim.coarse_pick(angles) == code


def test_range_overlap_counts_rs1_codes_from_the_next_range_start():
    lower = [float(code) for code in range(16)]
    assert qaf_trim.range_overlap(lower, [12.5] + [20.0] * 15) == pytest.approx(2.5)
    assert qaf_trim.range_overlap(lower, [16.0] * 16) == 0.0
    assert qaf_trim.range_overlap(lower, [-1.0] * 16) == 15.0


def test_coarse_code_sets_its_two_lines():
    for cp in range(4):
        levels = bench.code_levels(*bench_codes(), 8, 8, 1.8, cp)
        assert levels["cp_t0"] == pytest.approx(1.8 * (cp & 1))
        assert levels["cp_t1"] == pytest.approx(1.8 * (cp >> 1))


def test_coarse_code_defaults_to_its_reset_value():
    levels = bench.code_levels(*bench_codes(), 8, 8, 1.0)
    assert (levels["cp_t0"], levels["cp_t1"]) == (0.0, 1.0)


def bench_codes():
    return codes.I_ONLY


def test_coil_lines_of_a_corner_header_are_kept():
    header = ".temp 125\n.param vdd=1.7\n.param coil_l_scale=0.95\n.param coil_pin_c=1.1e-13\n"
    assert bench.coil_params(header) == ".param coil_l_scale=0.95\n.param coil_pin_c=1.1e-13\n"
    assert bench.coil_params(".temp 27\n.param vdd=1.8\n") == ""


def test_coil_lines_ignore_other_parameters():
    assert bench.coil_params(".param coilx=1\n.param vdd=1.8\n* .param coil_l_scale=2\n") == ""


@pytest.mark.parametrize("angles", [[-1.0, 1.0, 3.0], [-1.0, float("nan"), 3.0, 5.0], [-1.0, "1", 3.0, 5.0]])
def test_coarse_pick_refuses_garbled_angles(angles):
    with pytest.raises(ValueError):
        qaf_trim.coarse_pick(angles)


@pytest.mark.parametrize("lower, upper", [([0.0, 1.0], [0.5]), ([0.0, float("inf")], [0.5, 2.0]), ([0.0], [0.5])])
def test_range_overlap_refuses_garbled_ranges(lower, upper):
    with pytest.raises(ValueError):
        qaf_trim.range_overlap(lower, upper)
