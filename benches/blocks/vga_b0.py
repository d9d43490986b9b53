#!/usr/bin/env python3
"""Each path's b0 = 1 state against its b0 = 0 state, driven from the real QAF."""

import cmath
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from vmps import bench                                        # noqa: E402
from vmps.codes import PathCode                               # noqa: E402
from vmps.trim import MID_CODE, Shifter, b0_split             # noqa: E402

UNIT_COUNTS = (31, 25, 21)
GATES = {"i": ("gate", "xdut.i_p", "xdut.i_n"), "q": ("gate", "xdut.q_p", "xdut.q_n")}
X_NODES = {"i": ("x", "xdut.xi_p", "xdut.xi_n"), "q": ("x", "xdut.xq_p", "xdut.xq_n")}


def main():
    env = bench.signoff_env()
    shifter = Shifter(env, name="vga_b0")
    trims = {"rs1": MID_CODE, "rc": MID_CODE}
    worst = {}
    try:
        for path in ("i", "q"):
            for units in UNIT_COUNTS:
                states = [shifter.path_transfers(path, PathCode(1, b0, units), trims,
                                                 [GATES[path], X_NODES[path]])
                          for b0 in (1, 0)]
                phase, gain = b0_split(states[0]["out"], states[1]["out"])
                gate_phase, gate_gain = b0_split(2 * states[0]["gate"], states[1]["gate"])
                x_phase, x_gain = b0_split(states[0]["x"], states[1]["x"])
                print(f"{path} N_P {units}: b0 phase {phase:+.3f} deg, gain {gain:+.3f} dB;"
                      f" gm gate {gate_phase:+.3f} deg {gate_gain:+.3f} dB;"
                      f" x node {x_phase:+.3f} deg {x_gain:+.3f} dB")
                old = worst.get(path, (0.0, 0.0))
                worst[path] = (max(old[0], abs(phase)), max(old[1], abs(gain)))
    finally:
        shifter.close()

    for path in ("i", "q"):
        print(f"b0_phase_{path}_deg = {worst[path][0]:.3f}")
        print(f"b0_gain_{path}_db = {worst[path][1]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
