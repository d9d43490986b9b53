import filecmp

import pytest

from vmps import bench, codes, stimulus
from vmps.stimulus import Pair
from vmps.trim import EQUAL, EQUAL_NEG

TRIMS = {"rs1": 5, "rc": 11}
GAIN = Pair("gain", codes.I_ONLY, codes.Q_ONLY, {"rs1": 5, "rc": 12}, True)
PHASE = Pair("phase", (EQUAL, EQUAL), (EQUAL, EQUAL_NEG), {"rs1": 4, "rc": 11}, False)


def levels_at(text, line, time):
    """Level of one control line's source at a time, from its PWL points."""
    for row in text.splitlines():
        if row.startswith(f"V_{line} "):
            fields = row[row.index("PWL(") + 4:row.rindex(")")].split()
            points = [(float(t.rstrip("n")) * 1e-9, v) for t, v in zip(fields[::2], fields[1::2])]
            level = points[0][1]
            for t, v in points:
                if t <= time:
                    level = v
            return level
    raise AssertionError(f"no source for {line}")


def test_static_file_is_current(tmp_path):
    stimulus.write_static(tmp_path / "static.spice")
    assert filecmp.cmp(tmp_path / "static.spice", stimulus.STATIC_PATH, shallow=False)


def test_every_control_line_is_driven():
    text, _, _ = stimulus.build(TRIMS, [GAIN, PHASE])
    for line in bench.control_lines():
        assert f"\nV_{line} {line}_src 0 PWL(" in "\n" + text
        assert f"\nXdrv_{line} {line}_src 0 0 vdd_logic vdd_logic {line} " in text


def test_states_follow_the_table_at_the_found_trims():
    text, schedule, _ = stimulus.build(TRIMS, [GAIN, PHASE])
    states = [row for row in schedule if row[0] == "state"]
    assert [row[1] for row in states] == list(range(codes.STATES))
    assert all(stop - start >= 3e-9 for _, _, start, stop, _ in states)
    # the sources drive the inverted level, so a trim bit of 1 reads 0 V
    middle = (states[7][2] + states[7][3]) / 2
    for k in range(4):
        assert levels_at(text, f"rs1_t{k}", middle) == ("0" if (TRIMS["rs1"] >> k) & 1 else "{vdd}")
        assert levels_at(text, f"rc_t{k}", middle) == ("0" if (TRIMS["rc"] >> k) & 1 else "{vdd}")


def test_pairs_hold_at_their_own_trims():
    text, schedule, _ = stimulus.build(TRIMS, [GAIN, PHASE])
    for kind, name, before, _, _ in schedule:
        if kind != "decision":
            continue
        pair = GAIN if name.startswith("gain") else PHASE
        hold = before - stimulus.HOLD / 2
        for k in range(4):
            assert levels_at(text, f"rc_t{k}", hold) == ("0" if (pair.trims["rc"] >> k) & 1 else "{vdd}")
            assert levels_at(text, f"rs1_t{k}", hold) == ("0" if (pair.trims["rs1"] >> k) & 1 else "{vdd}")


@pytest.mark.parametrize("second_larger", [False, True])
def test_every_decision_differs_from_the_one_before(second_larger):
    phase = Pair("phase", PHASE.first, PHASE.second, PHASE.trims, second_larger)
    _, schedule, _ = stimulus.build(TRIMS, [GAIN, phase])
    rows = [row for row in schedule if row[0] in ("primer", "decision")]
    expects = [row[4] for row in rows]
    assert len(expects) == 5
    assert all(a != b for a, b in zip(expects, expects[1:]))
    assert sorted(row[1] for row in rows if row[0] == "decision") == ["gain0", "gain1", "phase0", "phase1"]
    for kind, _, before, sample, _ in rows:
        assert sample - before > stimulus.BEFORE


def test_swapped_order_flips_the_expected_decision():
    _, schedule, _ = stimulus.build(TRIMS, [GAIN])
    expects = {row[1]: row[4] for row in schedule if row[0] == "decision"}
    assert expects == {"gain0": "1", "gain1": "0"}


def test_no_pairs_is_refused():
    with pytest.raises(ValueError):
        stimulus.build(TRIMS, [])
