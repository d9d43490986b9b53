"""Calibration clock counts over a grid of phase and gain nulls, on the ideal blocks of the logic bench."""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from vmps import cases, model  # noqa: E402

CLOCK_LIMIT = 200
RS1_NULLS = [-10.5 + 0.7 * k for k in range(46)]   # -10.5 to 21.0 at the reset coarse code
RC_NULLS = [-1.5 + 0.7 * k for k in range(27)]     # -1.5 to 16.7


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=None)
    args = parser.parse_args(argv)
    work = Path(args.work) if args.work else Path(tempfile.mkdtemp(prefix="sweep_"))
    work.mkdir(parents=True, exist_ok=True)

    image = work / "cal.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in model.SOURCES],
                              capture_output=True, text=True)
    if compiled.returncode:
        print(compiled.stdout + compiled.stderr)
        print("error: compile failed")
        return 1

    done, errors, slowest, misses = 0, 0, None, []
    params = work / "case.txt"
    for rs1_null in RS1_NULLS:
        for rc_null in RC_NULLS:
            case = cases.Case("sweep", round(rs1_null, 3), round(rc_null, 3))
            params.write_text(cases.parameter_text(case))
            run = subprocess.run(["vvp", "-n", str(image), f"+params={params}", "+seed=11"],
                                 capture_output=True, text=True, timeout=60)
            try:
                if run.returncode:
                    raise model.ModelError(f"vvp exited with {run.returncode}")
                result = model.parse_calibration(run.stdout)
            except model.ModelError as error:
                print(f"error: nulls {rs1_null:.2f}/{rc_null:.2f}: {error}")
                return 1

            # a part whose nulls lie inside the trims' reach, or beyond it by less than the
            # rows' limits, must end with cal_done
            phase_residual = max(0.0, -case.phase_null(), case.phase_null() - 15) * cases.PHASE_STEP_DEG
            gain_residual = max(0.0, -rc_null, rc_null - 15) * cases.GAIN_STEP_DB
            expect_done = phase_residual < 1.8 and gain_residual < 0.36
            expect_error = phase_residual > 2.0 or gain_residual > 0.4
            if result.done:
                done += 1
                if slowest is None or result.clocks > slowest[0]:
                    slowest = (result.clocks, rs1_null, rc_null)
            else:
                errors += 1
            if (expect_done and not result.done) or (expect_error and not result.error):
                misses.append(f"nulls {rs1_null:.2f}/{rc_null:.2f}: cal_done {result.done}, "
                              f"cal_error {result.error}, residuals {phase_residual:.2f} deg, "
                              f"{gain_residual:.3f} dB")

    for line in misses:
        print(f"miss {line}")
    print(f"runs = {done + errors}")
    print(f"cal_done_runs = {done}")
    print(f"cal_error_runs = {errors}")
    print(f"misses = {len(misses)}")
    if slowest:
        print(f"max_cal_clocks = {slowest[0]} (nulls {slowest[1]:.2f}/{slowest[2]:.2f})")
    return 0 if not misses and slowest and slowest[0] <= CLOCK_LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
