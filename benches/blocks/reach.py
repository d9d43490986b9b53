#!/usr/bin/env python3
"""Reach of the QAF trims: the coarse range as the first pass picks it, then both nulls together."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from vmps import codes, measure                              # noqa: E402
from vmps.bench import signoff_env                           # noqa: E402
from vmps.trim import (COARSE_TRIM, GAIN_TRIM, PHASE_TRIM, Shifter,   # noqa: E402
                       coarse_search, joint_null, table_figures)

TOP_CODE = 15


def main():
    env = signoff_env()
    shifter = Shifter(env, name="reach")
    found = {}
    try:
        coarse = coarse_search(shifter)

        def figures(rs1, rc):
            # angle first, so that the first figure follows RS1 and the second RC
            if (rs1, rc) not in found:
                trims = {PHASE_TRIM: rs1, GAIN_TRIM: rc, COARSE_TRIM: coarse}
                gain, angle = measure.iq_imbalance(shifter.transfer(*codes.I_ONLY, trims),
                                                   shifter.transfer(*codes.Q_ONLY, trims))
                found[(rs1, rc)] = (angle, gain)
            return found[(rs1, rc)]

        rs1_null, rc_null = joint_null(figures, top=TOP_CODE)

        # trim tables through the null
        rc_fixed = min(max(round(rc_null), 0), TOP_CODE)
        rs1_fixed = min(max(round(rs1_null), 0), TOP_CODE)
        angles = [figures(code, rc_fixed)[0] for code in range(TOP_CODE + 1)]
        gains = [figures(rs1_fixed, code)[1] for code in range(TOP_CODE + 1)]
    finally:
        shifter.close()

    _, rs1_step, _ = table_figures(angles)
    _, rc_step, _ = table_figures(gains)
    print(f"joint null at rs1 {rs1_null:.2f}, rc {rc_null:.2f}, coarse code {coarse}, "
          f"{len(found)} points")
    print(f"coarse_code = {coarse}")
    print(f"rs1_null_code = {rs1_null:.3f}")
    print(f"rc_null_code = {rc_null:.3f}")
    print(f"reach_rs1_low_codes = {rs1_null:.3f}")
    print(f"reach_rs1_high_codes = {TOP_CODE - rs1_null:.3f}")
    print(f"reach_rc_low_codes = {rc_null:.3f}")
    print(f"reach_rc_high_codes = {TOP_CODE - rc_null:.3f}")
    print(f"rs1_max_step_deg = {rs1_step:.3f}")
    print(f"rc_max_step_db = {rc_step:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
