#!/usr/bin/env python3
"""Trims from the model's calibration, then the 32 phase states of the whole shifter, small-signal."""

import cmath
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vmps import bench, codes, measure, model             # noqa: E402
from vmps.spice import SpiceError                          # noqa: E402
from vmps.trim import GAIN_TRIM, PHASE_TRIM, Shifter       # noqa: E402

BAND = (2.2e9, 2.7e9, 11)          # 50 MHz steps, 2.45 GHz is the sixth point
CENTRE_INDEX = 5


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

    shifter = Shifter(env)
    try:
        h_i = shifter.transfer(*codes.I_ONLY, trims)
        h_q = shifter.transfer(*codes.Q_ONLY, trims)
        iq_gain, iq_phase = measure.iq_imbalance(h_i, h_q)

        table = codes.read_table(name="max")
        band = {}
        centre = []
        blocks = None
        start, stop, points = BAND
        for state, (code_i, code_q) in enumerate(table):
            shifter.set_codes(code_i, code_q, trims)
            nodes = [("qaf", "xdut.i_p", "xdut.i_n"), ("vga", "xdut.out_p", "xdut.out_n")] if state == 0 else []
            result = shifter.transfers(start, stop, points, nodes)
            band[state] = result["out"]
            centre.append(result["out"][CENTRE_INDEX])
            if state == 0:
                blocks = {name: result[name][CENTRE_INDEX] for name in ("qaf", "vga", "out")}
    except (model.ModelError, SpiceError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    finally:
        shifter.close()

    rms_phase, rms_gain, errors = measure.rms_errors(centre)
    agreement = model.agreement_deg([calibration.states["max"][k] for k in range(codes.STATES)], centre)
    frequencies = [start + (stop - start) * n / (points - 1) for n in range(points)]
    by_frequency = {f: measure.rms_errors([band[k][n] for k in range(32)])[0]
                    for n, f in enumerate(frequencies)}
    band_worst, band_frequency = measure.worst_band(by_frequency)

    for k, (h, e) in enumerate(zip(centre, errors)):
        print(f"state {k:2d}: {20 * math.log10(abs(h)):+7.2f} dB {math.degrees(cmath.phase(h)):+8.2f} deg"
              f" error {e:+6.2f} deg")
    for f in frequencies:
        print(f"band {f / 1e9:.2f} GHz: rms phase {by_frequency[f]:.2f} deg")
    qaf, vga, out = blocks["qaf"], blocks["vga"], blocks["out"]
    print(f"trim_{GAIN_TRIM}_code = {trims[GAIN_TRIM]}")
    print(f"trim_{PHASE_TRIM}_code = {trims[PHASE_TRIM]}")
    print(f"iq_gain_db = {iq_gain:.3f}")
    print(f"iq_phase_deg = {iq_phase:.3f}")
    print(f"qaf_gain_db = {20 * math.log10(abs(qaf)):.2f}")
    print(f"vga_gain_db = {20 * math.log10(abs(vga / qaf)):.2f}")
    print(f"buf_gain_db = {20 * math.log10(abs(out / vga)):.2f}")
    print(f"rms_phase_deg = {rms_phase:.3f}")
    print(f"rms_gain_db = {rms_gain:.3f}")
    print(f"band_rms_phase_deg = {band_worst:.3f}")
    print(f"band_worst_ghz = {band_frequency / 1e9:.2f}")
    print(f"gain_db = {measure.lowest_gain_db(centre):.2f}")
    print(f"element_gain_db = {20 * math.log10(abs(centre[0])):.3f}")
    print(f"element_phase_deg = {math.degrees(cmath.phase(centre[0])):.3f}")
    print(f"model_agreement_deg = {agreement:.3f}")
    print(f"ac_runs = {shifter.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
