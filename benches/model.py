#!/usr/bin/env python3
"""Model parameters of this corner and sample, the calibration in Icarus, and its figures."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vmps import bench, codes, measure                    # noqa: E402
from vmps.model import ModelError, calibrate, noise_seed   # noqa: E402
from vmps.spice import SpiceError                          # noqa: E402
from vmps.trim import Shifter                              # noqa: E402


def converged(result):
    return result.done == 1 and result.error == 0


def report(result, h_i, h_q):
    """Figure lines of one calibration. One that ended without cal_done gives no
    calibration figure, because the system rejects or retries such a part."""
    transistor_gain, transistor_phase = measure.iq_imbalance(h_i, h_q)
    lines = [f"cal_done = {result.done}", f"cal_error = {result.error}",
             f"trim_rs1_code = {result.trims['rs1']}", f"trim_rc_code = {result.trims['rc']}",
             f"trim_cp_code = {result.trims['cp']}", f"undecided_compares = {len(result.undecided)}",
             f"transistor_iq_phase_deg = {transistor_phase:.3f}",
             f"transistor_iq_gain_db = {transistor_gain:.3f}"]
    if not converged(result):
        lines.append(f"calibration failed (cal_done {result.done}, cal_error {result.error}"
                     f" after {result.clocks} clocks): no calibration figure")
        return lines

    cal_gain, cal_phase = measure.iq_imbalance(result.iq["i"], result.iq["q"])
    backoff_phase, backoff_gain, _ = measure.rms_errors(
        [result.states["backoff"][k] for k in range(codes.STATES)])
    max_phase, max_gain, _ = measure.rms_errors([result.states["max"][k] for k in range(codes.STATES)])
    lines += [f"cal_clocks = {result.clocks}",
              f"cal_phase_deg = {abs(cal_phase):.3f}",
              f"cal_gain_db = {abs(cal_gain):.3f}",
              f"cal_phase_signed_deg = {cal_phase:.3f}",
              f"cal_gain_signed_db = {cal_gain:.3f}",
              f"model_rms_phase_deg = {max_phase:.3f}",
              f"model_rms_gain_db = {max_gain:.3f}",
              f"backoff_rms_phase_deg = {backoff_phase:.3f}",
              f"backoff_rms_gain_db = {backoff_gain:.3f}"]
    return lines


def main():
    env = bench.signoff_env()
    seed = noise_seed()
    try:
        result, records = calibrate(env, seed)
        trims = result.trims
        shifter = Shifter(env, name="model")
        try:
            h_i = shifter.transfer(*codes.I_ONLY, trims)
            h_q = shifter.transfer(*codes.Q_ONLY, trims)
        finally:
            shifter.close()
    except (ModelError, SpiceError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    try:
        lines = report(result, h_i, h_q)
    except measure.MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for clock, step, first, second in result.decisions:
        print(f"decision at clock {clock}: {step} {first} {second}")
    for clock, rs1, rc in result.traces:
        print(f"trace {clock} {rs1} {rc}")
    for clock, coarse in result.coarse_traces:
        print(f"coarse {clock} {coarse}")
    for clock, step in result.undecided:
        print(f"undecided at clock {clock}: {step}")
    for table in ("max", "backoff"):
        for state in range(codes.STATES):
            value = result.states[table][state]
            print(f"state {table} {state} {value.real:.6e} {value.imag:.6e}")
    print(f"drive_single_mv = {records['drive'] * 1e3:.2f}")
    held = dict(records["det_held_a"])
    amplitudes = sorted(held)
    low, high = amplitudes[-3], amplitudes[-2]
    slope = (held[low] - held[high]) / (20 * math.log10(high / low)) * 1e3
    print(f"det_slope_mv_per_db = {slope:.2f}")
    print(f"det_reset_v = {records['det_reset']:.4f}")
    print(f"det_tau_ns = {records['det_tau'] * 1e9:.2f}")
    print(f"det_droop_mv_per_us = {records['det_droop'] * 1e-3:.3f}")
    print(f"cmp_trip_mv = {records['cmp_trip'] * 1e3:.4f}")
    print(f"cmp_noise_mv = {records['cmp_noise'] * 1e3:.4f}")
    print(f"cmp_common_v = {records['cmp_common']:.2f}")
    print(f"cmp_decision_ns = {records['cmp_decision'] * 1e9:.2f}")
    print(f"seed = {seed}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
