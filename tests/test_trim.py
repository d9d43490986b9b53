import math

import pytest

from vmps import trim


def test_table_figures_of_a_rising_table():
    span, step, monotonic = trim.table_figures([-3.0, -1.5, -0.5, 1.0])
    assert span == pytest.approx(4.0)
    assert step == pytest.approx(1.5)
    assert monotonic


def test_table_figures_of_a_falling_table():
    span, step, monotonic = trim.table_figures([2.0, 1.0, -0.25])
    assert span == pytest.approx(-2.25)
    assert step == pytest.approx(1.25)
    assert monotonic


def test_a_reversed_step_is_not_monotonic():
    _, step, monotonic = trim.table_figures([0.0, 1.0, 0.8, 2.0])
    assert not monotonic
    assert step == pytest.approx(1.2)


def test_a_flat_step_is_not_monotonic():
    assert not trim.table_figures([0.0, 0.5, 0.5, 1.0])[2]


@pytest.mark.parametrize("values", [[1.0], [], [0.0, float("nan")], [0.0, "1.0"], [0.0, 1j]])
def test_table_figures_refuses_a_garbled_table(values):
    with pytest.raises(ValueError):
        trim.table_figures(values)


def test_path_transfer_cancels_the_other_path():
    own, other = complex(2.0, -1.0), complex(0.03, 0.05)
    assert trim.path_transfer(own + other, own - other) == pytest.approx(own)


def test_exact_half_reads_zero():
    full = 3.0 * complex(math.cos(0.4), math.sin(0.4))
    phase, gain = trim.b0_split(full, full / 2)
    assert phase == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(0.0, abs=1e-9)


def test_b0_split_reads_a_turn_and_a_gain_with_their_signs():
    half = complex(0.0, 1.0)
    full = 2 * half * 1.1 * complex(math.cos(math.radians(2.0)), math.sin(math.radians(2.0)))
    phase, gain = trim.b0_split(full, half)
    assert phase == pytest.approx(2.0)
    assert gain == pytest.approx(20 * math.log10(1.1))
    full = 2 * half * 0.9 * complex(math.cos(math.radians(-3.0)), math.sin(math.radians(-3.0)))
    phase, gain = trim.b0_split(full, half)
    assert phase == pytest.approx(-3.0)
    assert gain == pytest.approx(20 * math.log10(0.9))


def test_b0_split_of_a_full_ratio_reads_six_db_off():
    phase, gain = trim.b0_split(complex(4.0, 0.0), complex(1.0, 0.0))
    assert gain == pytest.approx(20 * math.log10(2))


@pytest.mark.parametrize("full, half", [(0j, 1 + 0j), (1 + 0j, 0j), (complex(float("inf"), 0), 1 + 0j),
                                        ("1", 1 + 0j)])
def test_b0_split_refuses_a_garbled_transfer(full, half):
    with pytest.raises(ValueError):
        trim.b0_split(full, half)


def test_worst_switch_picks_the_largest_ratio_in_both_orders():
    ron = {"a": 10.0, "b": 30.0}
    legs = {"a": 100.0, "b": 150.0}
    assert trim.worst_switch(ron, legs) == ("b", pytest.approx(0.2))
    ron = {"b": 30.0, "a": 10.0}
    legs = {"b": 300.0, "a": 50.0}
    assert trim.worst_switch(ron, legs) == ("a", pytest.approx(0.2))


@pytest.mark.parametrize("ron, legs", [({}, {}), ({"a": 1.0}, {"b": 10.0}), ({"a": -1.0}, {"a": 10.0}),
                                       ({"a": float("nan")}, {"a": 10.0}), ({"a": 1.0}, {"a": 0.0})])
def test_worst_switch_refuses_garbled_resistances(ron, legs):
    with pytest.raises(ValueError):
        trim.worst_switch(ron, legs)


def test_search_finds_the_null_in_the_full_window():
    for null in range(16):
        assert trim.search(lambda code: code <= null) == null


def test_search_stays_inside_its_window_on_the_second_pass():
    assert trim.search(lambda code: code <= 15, 6, 10, first=8) == 10
    assert trim.search(lambda code: code <= 0, 6, 10, first=8) == 6
    assert trim.search(lambda code: code <= 7, 6, 10, first=8) == 7


def test_search_picks_the_coarse_code_from_bits_1_and_0():
    for null in range(4):
        tried = []

        def above(code, null=null):
            tried.append(code)
            return code <= null
        assert trim.search(above, 0, trim.COARSE_TOP) == null
        assert tried[0] == 2 and len(tried) == 2


def linear_figures(rs1_null, rc_null):
    """Angle that RS1 raises and RC lowers a little, gain that RC raises and RS1 lowers."""
    def figures(rs1, rc):
        angle = 0.9 * (rs1 - rs1_null) - 0.2 * (rc - rc_null)
        gain = 0.15 * (rc - rc_null) - 0.1 * (rs1 - rs1_null)
        return angle, gain
    return figures


def test_cell_null_solves_a_bilinear_cell():
    figures = linear_figures(0.3, 0.6)
    corners = {(i, j): figures(i, j) for i in (0, 1) for j in (0, 1)}
    u, v = trim.cell_null(corners)
    assert u == pytest.approx(0.3)
    assert v == pytest.approx(0.6)


def test_cell_null_swaps_with_its_figures():
    figures = linear_figures(0.3, 0.6)
    corners = {(j, i): figures(i, j) for i in (0, 1) for j in (0, 1)}
    u, v = trim.cell_null(corners)
    assert (u, v) == pytest.approx((0.6, 0.3))


@pytest.mark.parametrize("null", [(9.4, 6.3), (2.25, 13.5), (14.6, 0.4)])
def test_joint_null_walks_to_the_null(null):
    assert trim.joint_null(linear_figures(*null)) == pytest.approx(null)


def test_joint_null_beyond_the_codes_reads_beyond_the_end():
    rs1, rc = trim.joint_null(linear_figures(17.0, 5.0))
    assert rs1 == pytest.approx(17.0)
    assert rc == pytest.approx(5.0)
    assert 15 - rs1 < 0


@pytest.mark.parametrize("corners", [
    {(0, 0): (0.0, 0.0), (1, 0): (1.0, 0.0), (0, 1): (0.0, 1.0)},
    {(0, 0): (float("nan"), 0.0), (1, 0): (1.0, 0.0), (0, 1): (0.0, 1.0), (1, 1): (1.0, 1.0)},
    {(0, 0): (0.0,), (1, 0): (1.0, 0.0), (0, 1): (0.0, 1.0), (1, 1): (1.0, 1.0)},
    {(0, 0): (0.0, 0.0), (1, 0): (1.0, 1.0), (0, 1): (2.0, 2.0), (1, 1): (3.0, 3.0)},
])
def test_cell_null_refuses_a_garbled_cell(corners):
    with pytest.raises(ValueError):
        trim.cell_null(corners)
