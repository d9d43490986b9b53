import importlib.util
import math
from pathlib import Path

import pytest

from vmps.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


function_post = load("function_post")
p1db_post = load("p1db_post")

FREQUENCY = 2.45e9
STATE = 2e-9


def synthetic(step_deg=11.25, flip=None, decisions=("1", "0", "1", "0"), read=None, initial=0,
              valid=("1", "1", "1", "1")):
    """Waveforms of an ideal shifter: state k shifted k steps, a decision level each."""
    schedule = [("state", k, k * STATE + 0.4e-9, (k + 1) * STATE, "") for k in range(32)]
    schedule.append(("power", 0, 0.0, 32 * STATE, ""))
    read = read or decisions
    for n, expect in enumerate(decisions):
        time = 32 * STATE + (n + 0.5) * 1e-9
        schedule.append(("decision", f"d{n}", time - 0.75e-9, time, expect))
    times, data = [], {name: [] for name in function_post.COLUMNS}
    stop = 32 * STATE + 5e-9
    t = 0.0
    while t <= stop:
        k = min(int(t / STATE), 31)
        phase = math.radians(step_deg * k + (180.0 if k == flip else 0.0))
        wave = 0.1 * math.cos(2 * math.pi * FREQUENCY * t)
        out = 0.2 * math.cos(2 * math.pi * FREQUENCY * t + phase)
        times.append(t)
        data["rfin_p"].append(0.5 * wave)
        data["rfin_n"].append(-0.5 * wave)
        data["rfout_p"].append(1.6 + 0.5 * out)
        data["rfout_n"].append(1.6 - 0.5 * out)
        slot = int((t - 32 * STATE) / 1e-9) if t > 32 * STATE else 0
        level = read[min(slot, 3)] == "1" if t > 32 * STATE else initial
        data["cmp_out"].append(1.8 if level else 0.0)
        data["cmp_valid"].append(1.8 if t > 32 * STATE and valid[min(slot, 3)] == "1" else 0.0)
        data["vdd"].append(1.8)
        data["i_vdd"].append(-0.015)
        t += 10e-12
    return times, data, schedule


def figures_of(capsys, *args, **kwargs):
    times, data, schedule = synthetic(*args, **kwargs)
    function_post.figures(times, data, schedule)
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_ideal_states_and_decisions(capsys):
    found = figures_of(capsys)
    assert found["states_ok"] == 32
    assert found["decision_errors"] == 0
    assert found["power_mw"] == pytest.approx(27.0, rel=1e-3)


def test_decision_without_its_flag_is_an_error(capsys):
    assert figures_of(capsys, valid=("1", "0", "1", "1"))["decision_errors"] == 1


def test_flipped_state_is_counted(capsys):
    assert figures_of(capsys, flip=7)["states_ok"] == 31


def test_wrong_step_is_caught(capsys):
    assert figures_of(capsys, step_deg=-11.25)["states_ok"] < 16


def test_wrong_decision_is_counted(capsys):
    found = figures_of(capsys, read=("1", "1", "1", "0"))
    # the second decision is wrong, and the third then shows no transition
    assert found["decision_errors"] == 2
    found = figures_of(capsys, read=("1", "0", "1", "1"))
    assert found["decision_errors"] == 1


def test_decision_without_a_transition_is_counted(capsys):
    # a comparator that never fires reads right whenever the expected value is the
    # level that it already holds
    found = figures_of(capsys, read=("1", "1", "1", "1"), initial=1)
    assert found["decision_errors"] == 4
    found = figures_of(capsys, initial=1)
    assert found["decision_errors"] == 1


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "function.txt"
    path.write_text("0.0 1.0 0.0 2.0\n")
    with pytest.raises(MeasureError):
        function_post.read_waveforms(path)
    with pytest.raises(MeasureError):
        function_post.read_waveforms(tmp_path / "missing.txt")


def test_compression_point_interpolates():
    levels = [-30, -28, -26, -24]
    assert p1db_post.compression_point(levels, [10.0, 10.0, 9.5, 8.5]) == pytest.approx(-25.0)
    assert p1db_post.compression_point(levels, [10.0, 9.8, 9.6, 9.4]) is None


def test_compression_point_takes_the_first_drop():
    levels = [-30, -28, -26, -24]
    assert p1db_post.compression_point(levels, [10.0, 8.0, 10.0, 10.0]) == pytest.approx(-29.0)
    assert p1db_post.compression_point(levels, [10.0, 10.0, 10.0, 8.0]) == pytest.approx(-25.0)


def test_decisions_of_an_invalid_pair_count_as_errors(capsys):
    times, data, schedule = synthetic()
    function_post.figures(times, data, schedule, invalid=("d",))
    found = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    assert found["decision_errors"] == 4


def test_schedule_must_be_readable(tmp_path):
    path = tmp_path / "schedule.csv"
    path.write_text("kind,name,start_s,stop_s,expect\nstate,0,1e-9,2e-9,\n")
    assert function_post.read_schedule(path) == [("state", "0", 1e-9, 2e-9, "")]
    path.write_text("kind,name,start_s,stop_s,expect\nstate,0,1e-9\n")
    with pytest.raises(MeasureError):
        function_post.read_schedule(path)
    path.write_text("state,0,one,2e-9,\n")
    with pytest.raises(MeasureError):
        function_post.read_schedule(path)
    with pytest.raises(MeasureError):
        function_post.read_schedule(tmp_path / "missing.csv")


def test_schedule_without_pairs_fails():
    times, data, schedule = synthetic(decisions=("1",), read=("1", "0", "1", "0"))
    with pytest.raises(MeasureError):
        function_post.figures(times, data, schedule)


import sys                                                   # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
function = load("function")


def test_pick_takes_the_largest_imbalance_inside_the_limit():
    small, large, over = ({"gain_db": v} for v in (0.12, -0.27, 0.41))
    for candidates in ([small, large, over], [over, large, small]):
        chosen, within = function.pick(candidates, "gain_db", 0.3)
        assert chosen is large and within


def test_pick_falls_back_to_the_smallest_when_none_fits():
    near, far = {"phase_deg": -1.9}, {"phase_deg": 2.6}
    for candidates in ([near, far], [far, near]):
        chosen, within = function.pick(candidates, "phase_deg", 1.5)
        assert chosen is near and not within


def test_echoed_figures_must_be_printed_and_numbers():
    text = "gm_gate_v = 0.79\nsteer_margin_mv = 635.1\n"
    assert function.echoed(text, "gm_gate_v") == pytest.approx(0.79)
    assert function.echoed(text, "steer_margin_mv") == pytest.approx(635.1)
    with pytest.raises(MeasureError):
        function.echoed(text, "missing_v")
    with pytest.raises(MeasureError):
        function.echoed("gm_gate_v = nan\n", "gm_gate_v")
    with pytest.raises(MeasureError):
        function.echoed("gm_gate_v = 0.7x\n", "gm_gate_v")


def test_settings_near_a_limit_stay_in_range_and_leave_the_found_one_out():
    found = {"rc": 3, "rs1": 0}
    phase = list(function.settings_near(found, ("rc", "rs1")))
    assert found not in phase
    assert all(0 <= s["rs1"] <= 2 and 1 <= s["rc"] <= 5 for s in phase)
    assert len(phase) == 5 * 3 - 1
    gain = list(function.settings_near(found, ("rc",)))
    assert [s["rc"] for s in gain] == [1, 2, 4, 5]
    assert all(s["rs1"] == 0 for s in gain)


def test_settings_near_keep_the_coarse_code():
    found = {"rc": 8, "rs1": 8, "cp": 1}
    assert all(setting["cp"] == 1 for setting in function.settings_near(found, ("rc", "rs1")))
