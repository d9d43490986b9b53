#!/usr/bin/env python3
"""Trims from the model's calibration at this corner's temperature, then the 32 states with the
transistors at each temperature of the range."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vmps import bench, codes, measure, model             # noqa: E402
from vmps.spice import SpiceError                          # noqa: E402
from vmps.trim import Shifter                              # noqa: E402

RUN_TEMPERATURES = (-40, 27, 125)


def label(temperature):
    return f"m{-temperature}" if temperature < 0 else str(temperature)


def main():
    env = bench.signoff_env()
    try:
        calibration, _ = model.converged_calibration(env)
    except (model.ModelError, SpiceError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    trims = calibration.trims
    print(f"cal_done = {calibration.done}")
    print(f"cal_error = {calibration.error}")
    for name, code in sorted(trims.items()):
        print(f"trim_{name}_code = {code}")

    table = codes.read_table(name="max")
    shifter = Shifter(env, name="drift")
    try:
        for temperature in RUN_TEMPERATURES:
            # the session keeps its mismatch draw and netlist; only the temperature moves
            shifter.session.command(f"option temp={temperature}")
            centre = [shifter.transfer(code_i, code_q, trims) for code_i, code_q in table]
            rms_phase, rms_gain, _ = measure.rms_errors(centre)
            print(f"rms_phase_at_{label(temperature)}_deg = {rms_phase:.3f}")
            print(f"rms_gain_at_{label(temperature)}_db = {rms_gain:.3f}")
    except (SpiceError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    finally:
        shifter.close()
    return 0


if __name__ == "__main__":
    sys.exit(main())
