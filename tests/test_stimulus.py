import filecmp
import subprocess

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


def inputs_at(vectors, time):
    """(phase_state, backoff, select) of the logic at a time, from the d_source rows."""
    found = None
    for row in vectors.splitlines():
        if row.startswith("*"):
            continue
        fields = row.split()
        assert len(fields) == 11 and all(f in ("0s", "1s") for f in fields[1:])
        if float(fields[0]) > time:
            break
        bits = [int(f[0]) for f in fields[1:]]
        found = (int("".join(map(str, bits[:5])), 2), bits[5], int("".join(map(str, bits[6:])), 2))
    assert found is not None
    return found


def code_lines():
    return [line for line in bench.control_lines() if line.startswith(stimulus.CODE_PREFIXES)]


def test_static_file_is_current(tmp_path):
    stimulus.write_static(tmp_path / "static.spice")
    assert filecmp.cmp(tmp_path / "static.spice", stimulus.STATIC_PATH, shallow=False)


def test_every_control_line_is_driven():
    text, _, _, _ = stimulus.build(TRIMS, [GAIN, PHASE])
    bridges = {row.split()[0]: row.replace("[", " ").replace("]", " ").split()
               for row in text.splitlines() if row.startswith("Abridge")}
    reset = stimulus.reset_levels()
    for line in bench.control_lines():
        assert f"\nXdrv_{line} {line}_src 0 0 vdd_logic vdd_logic {line} " in text
        if line in code_lines():
            # a line low after reset is bridged inverted
            bridge = bridges["Abridge" if reset[line] else "Abridge_inverting"]
            assert f"{line}_src" in bridge and f"\nV_{line} " not in text
        else:
            assert f"\nV_{line} {line}_src 0 PWL(" in "\n" + text


def test_logic_drives_exactly_the_code_lines():
    outputs = stimulus.logic_outputs()
    assert sorted(outputs) == sorted(code_lines())
    assert len(outputs) == len(set(outputs)) == 44
    assert outputs[:3] == ["i_s9", "i_s8", "i_s7"] and outputs[-4:] == ["bi0", "bi0b", "bq0", "bq0b"]


def test_states_follow_the_table_at_the_found_trims():
    text, vectors, schedule, _ = stimulus.build(TRIMS, [GAIN, PHASE])
    states = [row for row in schedule if row[0] == "state"]
    assert [row[1] for row in states] == list(range(codes.STATES))
    assert all(stop - start >= 3e-9 for _, _, start, stop, _ in states)
    for _, state, start, stop, _ in states:
        assert inputs_at(vectors, start - stimulus.SETTLE + stimulus.EDGE) == (state, 0, 0)
        assert inputs_at(vectors, stop - stimulus.EDGE) == (state, 0, 0)
    # the sources drive the inverted level, so a trim bit of 1 reads 0 V
    middle = (states[7][2] + states[7][3]) / 2
    for k in range(4):
        assert levels_at(text, f"rs1_t{k}", middle) == ("0" if (TRIMS["rs1"] >> k) & 1 else "{vdd}")
        assert levels_at(text, f"rc_t{k}", middle) == ("0" if (TRIMS["rc"] >> k) & 1 else "{vdd}")


def test_pairs_hold_their_codes_at_their_own_trims():
    text, vectors, schedule, _ = stimulus.build(TRIMS, [GAIN, PHASE])
    for kind, name, before, _, expect in schedule:
        if kind != "decision":
            continue
        pair = GAIN if name.startswith("gain") else PHASE
        # the middle of each hold: hold B opens one hold period before cmp_clk rises
        hold_b = before + stimulus.BEFORE - stimulus.LOGIC.hold_period + stimulus.HOLD / 2
        hold_a = hold_b - stimulus.LOGIC.hold_period
        for k in range(4):
            assert levels_at(text, f"rc_t{k}", hold_b) == ("0" if (pair.trims["rc"] >> k) & 1 else "{vdd}")
            assert levels_at(text, f"rs1_t{k}", hold_b) == ("0" if (pair.trims["rs1"] >> k) & 1 else "{vdd}")
        # the code that is expected louder is held on hold_a exactly when the decision reads 1
        louder, softer = (pair.first, pair.second) if pair.first_larger else (pair.second, pair.first)
        on_a, on_b = (louder, softer) if expect == "1" else (softer, louder)
        assert levels_at(text, "hold_a", hold_a) == "0" and levels_at(text, "hold_b", hold_b) == "0"
        assert inputs_at(vectors, hold_a)[2] == stimulus.select_of(on_a)
        assert inputs_at(vectors, hold_b)[2] == stimulus.select_of(on_b)


def test_select_values_of_the_pairs():
    assert stimulus.select_of(codes.I_ONLY) == 1
    assert stimulus.select_of(codes.Q_ONLY) == 2
    assert stimulus.select_of((EQUAL, EQUAL)) == 3
    assert stimulus.select_of((EQUAL, EQUAL_NEG)) == 4
    with pytest.raises(ValueError):
        stimulus.select_of((EQUAL_NEG, EQUAL))


def test_inputs_refuse_steps_out_of_order():
    inputs = stimulus.Inputs()
    inputs.set(2e-9, state=3)
    with pytest.raises(ValueError):
        inputs.set(1e-9, state=4)


def test_logic_gives_the_table_and_pair_codes(tmp_path):
    """The wrapper around vmps_codes hands out the lines of vmps/codes.py relative to state 0."""
    cases = [(state, 0, 0, codes.read_table(name="max")[state]) for state in range(codes.STATES)]
    cases += [(state, 1, 0, codes.read_table(name="backoff")[state]) for state in range(codes.STATES)]
    cases += [(5, 0, stimulus.select_of(pair), pair)
              for pair in (codes.I_ONLY, codes.Q_ONLY, (EQUAL, EQUAL), (EQUAL, EQUAL_NEG))]
    lines = ["module check;", "  logic [4:0] phase_state; logic backoff; logic [2:0] select;",
             "  wire [9:0] i_s_x, i_sb_x, q_s_x, q_sb_x; wire [3:0] b0_x;",
             "  vmps_codes_lines dut (.*);", "  initial begin"]
    for state, backoff, select, _ in cases:
        lines.append(f"    phase_state = {state}; backoff = {backoff}; select = {select}; #1;")
        lines.append('    $display("%b %b %b %b %b", i_s_x, i_sb_x, q_s_x, q_sb_x, b0_x);')
    lines += ["  end", "endmodule"]
    (tmp_path / "check.sv").write_text("\n".join(lines) + "\n")
    (tmp_path / "wrapper.sv").write_text(stimulus.logic_wrapper())
    subprocess.run(["iverilog", "-g2012", "-o", "check.vvp", "wrapper.sv", str(stimulus.CODES_RTL), "check.sv"],
                   cwd=tmp_path, check=True)
    printed = subprocess.run(["vvp", "-n", "check.vvp"], cwd=tmp_path, check=True,
                             capture_output=True, text=True).stdout.split("\n")
    outputs = stimulus.logic_outputs()
    reset = stimulus.reset_levels()
    assert set(printed[0]) == {"0", " "}
    for (state, backoff, select, pair), row in zip(cases, printed):
        bits = row.replace(" ", "")
        assert len(bits) == len(outputs)
        levels = bench.code_levels(*pair, 0, 0, 1)
        assert {name: int(bit) ^ reset[name] for name, bit in zip(outputs, bits)} == \
            {name: levels[name] for name in outputs}, (state, backoff, select)


@pytest.mark.parametrize("second_larger", [False, True])
def test_every_decision_differs_from_the_one_before(second_larger):
    phase = Pair("phase", PHASE.first, PHASE.second, PHASE.trims, second_larger)
    _, _, schedule, _ = stimulus.build(TRIMS, [GAIN, phase])
    rows = [row for row in schedule if row[0] in ("primer", "decision")]
    expects = [row[4] for row in rows]
    assert len(expects) == 5
    assert all(a != b for a, b in zip(expects, expects[1:]))
    assert sorted(row[1] for row in rows if row[0] == "decision") == ["gain0", "gain1", "phase0", "phase1"]
    for kind, _, before, sample, _ in rows:
        assert sample - before > stimulus.BEFORE


def test_swapped_order_flips_the_expected_decision():
    _, _, schedule, _ = stimulus.build(TRIMS, [GAIN])
    expects = {row[1]: row[4] for row in schedule if row[0] == "decision"}
    assert expects == {"gain0": "1", "gain1": "0"}


def test_no_pairs_is_refused():
    with pytest.raises(ValueError):
        stimulus.build(TRIMS, [])
