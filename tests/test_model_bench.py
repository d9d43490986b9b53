import importlib.util
import math
from pathlib import Path

from vmps import model

ROOT = Path(__file__).resolve().parent.parent
CAL_FIGURES = ("cal_phase_deg", "cal_gain_db", "cal_clocks", "backoff_rms_phase_deg")


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def trace(done, error, rs1=0, rc=0):
    """Printed lines of a calibration whose residual alone would meet every row."""
    lines = ["trace 0 8 8", "decision 5 tone 1 0", f"trace 174 {rs1} {rc}", "cal_clocks = 174",
             f"cal_done = {done}", f"cal_error = {error}", f"trim_rs1_code = {rs1}",
             f"trim_rc_code = {rc}", "trim_cp_code = 2", "iq i 31.0 0.5", "iq q 0.6 30.9"]
    for k in range(32):
        angle = k * math.pi / 16
        lines.append(f"state max {k} {math.cos(angle):.6f} {math.sin(angle):.6f}")
        lines.append(f"state backoff {k} {0.3 * math.cos(angle):.6f} {0.3 * math.sin(angle):.6f}")
    return model.parse_calibration("\n".join(lines) + "\n")


def figures(lines):
    found = {}
    for line in lines:
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = value
    return found


def test_cal_error_gives_no_calibration_figure():
    lines = bench.report(trace(0, 1), complex(31, 0.5), complex(0.5, 31))
    found = figures(lines)
    assert found["cal_done"] == "0" and found["cal_error"] == "1"
    assert not any(name in found for name in CAL_FIGURES)
    assert any("no calibration figure" in line for line in lines)


def test_error_with_done_still_gives_no_figure():
    found = figures(bench.report(trace(1, 1), complex(31, 0.5), complex(0.5, 31)))
    assert not any(name in found for name in CAL_FIGURES)


def test_converged_calibration_gives_its_figures():
    found = figures(bench.report(trace(1, 0, 7, 9), complex(31, 0.5), complex(0.5, 31)))
    assert found["cal_clocks"] == "174" and found["trim_rs1_code"] == "7"
    assert 0.0 < float(found["cal_phase_deg"]) < 1.0
    assert all(name in found for name in CAL_FIGURES)
