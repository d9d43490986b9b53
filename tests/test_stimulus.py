import filecmp

from vmps import bench, codes, stimulus


def test_stimulus_files_are_current(tmp_path):
    stimulus.write(tmp_path / "stimulus.spice", tmp_path / "schedule.csv")
    stimulus.write_static(tmp_path / "static.spice")
    assert filecmp.cmp(tmp_path / "stimulus.spice", stimulus.STIMULUS_PATH, shallow=False)
    assert filecmp.cmp(tmp_path / "schedule.csv", stimulus.SCHEDULE_PATH, shallow=False)
    assert filecmp.cmp(tmp_path / "static.spice", stimulus.STATIC_PATH, shallow=False)


def test_every_control_line_is_driven():
    text = stimulus.STIMULUS_PATH.read_text()
    for line in bench.control_lines():
        assert f"\nV_{line} {line}_src 0 PWL(" in text
        assert f"\nXdrv_{line} {line}_src 0 0 vdd_logic vdd_logic {line} " in text


def test_states_follow_the_table():
    _, schedule, _ = stimulus.build()
    states = [row for row in schedule if row[0] == "state"]
    assert [row[1] for row in states] == list(range(codes.STATES))
    assert all(stop - start >= 3e-9 for _, _, start, stop, _ in states)


def test_decisions_come_in_swapped_pairs():
    _, schedule, _ = stimulus.build()
    expects = [row[4] for row in schedule if row[0] in ("primer", "decision")]
    assert expects == ["0", "1", "0", "1", "0"]
    for kind, _, before, sample, _ in schedule:
        if kind in ("primer", "decision"):
            assert sample - before > stimulus.BEFORE


def test_skew_pair_is_a_rotation_of_q():
    # 25 I + 19 Q against 13 I - 19 Q is I + Q' against I - Q' for Q' = Q + (6/19) I
    (a_i, a_q), (b_i, b_q) = stimulus.SKEW_PLUS, stimulus.SKEW_MINUS
    assert (a_i.weight, a_q.weight, b_i.weight, b_q.weight) == (25, 19, 13, -19)
    # A stays the larger for any I/Q angle up to 108 deg
    import math
    for angle in (72.0, 90.0, 108.0):
        c = math.cos(math.radians(angle))
        a = 25 ** 2 + 19 ** 2 + 2 * 25 * 19 * c
        b = 13 ** 2 + 19 ** 2 - 2 * 13 * 19 * c
        assert a > b


def test_function_deck_runs_past_the_last_decision():
    import re
    text = (stimulus.ROOT / "benches" / "function.sp").read_text()
    stop_ns = float(re.search(r"^tran \S+ ([0-9.]+)n", text, re.M).group(1))
    _, _, end = stimulus.build()
    assert stop_ns * 1e-9 >= end
