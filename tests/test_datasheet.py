import pytest

from vmps import datasheet
from vmps.records import RecordError


def phase_text(states=32):
    lines = [f"state {k:2d}:   +1.00 dB  {11.25 * k - 100:+8.2f} deg error  {0.1 * k:+6.2f} deg"
             for k in range(states)]
    return "\n".join(lines + ["band 2.20 GHz: rms phase 2.39 deg", "band 2.25 GHz: rms phase 2.06 deg"])


def test_phase_states_read_in_order():
    states = datasheet.phase_states(phase_text())
    assert len(states) == 32
    assert states[3] == (1.0, 11.25 * 3 - 100, 0.3)
    assert datasheet.band(phase_text()) == [(2.2, 2.39), (2.25, 2.06)]


def test_missing_state_fails():
    with pytest.raises(RecordError):
        datasheet.phase_states(phase_text(31))


def test_model_states_and_trace():
    lines = [f"state backoff {k} {k + 1}.5 -2e-1" for k in range(32)]
    lines += [f"state max {k} 1 0" for k in range(32)]
    lines += ["trace 0 8 8", "trace 15 8 8", "trace 16 4 8"]
    text = "\n".join(lines)
    backoff = datasheet.model_states(text, "backoff")
    assert backoff[2] == complex(3.5, -0.2)
    assert datasheet.trace(text)[2] == (16, 4, 8)


def test_garbled_model_state_fails():
    lines = [f"state backoff {k} 1 0" for k in range(32)]
    lines[5] = "state backoff 5 nan 0"
    with pytest.raises(RecordError):
        datasheet.model_states("\n".join(lines), "backoff")


def test_results_table_takes_the_worst_in_both_orders(tmp_path):
    specs = [{"name": "rms_phase", "figure": "phase.rms_phase_deg", "max": 2.5, "unit": "deg", "about": "phase"},
             {"name": "gain", "figure": "phase.gain_db", "min": -6, "unit": "dB", "about": "gain"},
             {"name": "cal_phase", "figure": "model.cal_phase_deg", "max": 2, "samples": 4, "unit": "deg",
              "about": "cal"}]
    for order in (1, -1):
        rows = [("rms_phase", "tt", 0.78, "deg"), ("gain", "ss_hot", -5.05, "dB"),
                ("cal_phase", "tt sample 1", 0.4, "deg"), ("cal_phase", "tt sample 2", 1.1, "deg")][::order]
        table = datasheet.results_table(specs, rows, "run A")
        assert "| phase | at most 2.5 | deg | 0.78 |" in table
        assert "| gain | at least -6 | dB |  | -5.05 |" in table
        assert "1.1 (worst of 2)" in table
        assert "model, run A" in table


def test_values_without_numbers_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nrms_phase,tt,abc,deg,schematic\n")
    with pytest.raises(RecordError):
        datasheet.read_values(path)
    with pytest.raises(RecordError):
        datasheet.read_values(tmp_path / "missing.csv")
