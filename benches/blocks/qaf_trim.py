#!/usr/bin/env python3
"""QAF trim tables and trim switch drive on the whole shifter, small-signal."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from vmps import bench, codes, measure                      # noqa: E402
from vmps.trim import (GAIN_TRIM, MID_CODE, PHASE_TRIM, Shifter,   # noqa: E402
                       table_figures, worst_switch)

QAF = bench.ROOT / "cells" / "vmps_qaf.spice"
TRIMS = ("rs1", "rc")
LEG_VOLTS = 0.05


def trim_legs(text):
    """Each trim switch with its trim and the resistors on its leg node."""
    devices = []
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        model = next((f for f in fields if f.startswith("sky130_fd_pr__")), None)
        if model is None:
            continue
        nodes = fields[1:fields.index(model)]
        params = dict(f.split("=", 1) for f in fields if "=" in f)
        devices.append((fields[0].lower(), model, nodes, params))
    legs = {}
    for name, model, nodes, _ in devices:
        if "fet" not in model:
            continue
        trim = re.match(r"(rs1|rc)_t\d$", nodes[1])
        if not trim:
            continue
        leg = nodes[0]                 # every switch has its drain on the leg
        resistors = [(other[1], other[3]["l"]) for other in devices
                     if "res_" in other[1] and leg in other[2][:2]]
        if not resistors:
            raise SystemExit(f"error: switch {name} has no leg resistor")
        legs[name] = (trim.group(1), model, resistors)
    if sorted({trim for trim, _, _ in legs.values()}) != sorted(TRIMS):
        raise SystemExit("error: the QAF netlist does not hold switches for both trims")
    return legs


def leg_replicas(legs):
    """A copy of every leg's resistors with its own source, to read each leg at this corner."""
    lines = []
    for k, (name, (_, _, resistors)) in enumerate(sorted(legs.items())):
        lines.append(f"Vleg{k} leg{k} 0 {LEG_VOLTS}")
        for j, (model, length) in enumerate(resistors):
            lines.append(f"Xleg{k}r{j} leg{k} 0 0 {model} l={length}")
    return "\n".join(lines) + "\n"


def main():
    env = bench.signoff_env()
    legs = trim_legs(QAF.read_text())
    names = sorted(legs)
    shifter = Shifter(env, name="qaf_trim", extra=leg_replicas(legs))
    try:
        # switch drive with every leg on
        shifter.set_codes(*codes.I_ONLY, {"rs1": 15, "rc": 15})
        script = ["op"]
        for k, name in enumerate(names):
            model = legs[name][1]
            script += [f"let ron{k} = 1 / @m.xdut.xqaf.{name}.m{model}[gds]",
                       f"let leg{k} = {LEG_VOLTS} / abs(i(vleg{k}))",
                       f"echo ron{k} $&ron{k}", f"echo leg{k} $&leg{k}"]
        found = shifter.session.values("\n".join(script),
                                       [f"{kind}{k}" for k in range(len(names)) for kind in ("ron", "leg")])
        ron = {name: found[f"ron{k}"][0] for k, name in enumerate(names)}
        leg = {name: found[f"leg{k}"][0] for k, name in enumerate(names)}

        tables = {}
        for trim in TRIMS:
            rows = []
            for code in range(16):
                trims = {"rs1": MID_CODE, "rc": MID_CODE, trim: code}
                h_i = shifter.transfer(*codes.I_ONLY, trims)
                h_q = shifter.transfer(*codes.Q_ONLY, trims)
                rows.append(measure.iq_imbalance(h_i, h_q))
            tables[trim] = rows
    finally:
        shifter.close()

    for trim in TRIMS:
        for code, (gain, angle) in enumerate(tables[trim]):
            print(f"{trim} code {code:2d}: iq gain {gain:+6.3f} dB, iq angle {angle:+7.2f} deg")
    for name in names:
        print(f"switch {name}: {ron[name]:7.1f} ohm on, leg {leg[name]:7.1f} ohm, "
              f"ratio {ron[name] / leg[name]:.3f}")

    gain_mid, angle_mid = tables[GAIN_TRIM][MID_CODE]
    print(f"iq_gain_mid_db = {gain_mid:.3f}")
    print(f"iq_phase_mid_deg = {angle_mid:.3f}")
    for trim in TRIMS:
        figure, unit = (0, "db") if trim == GAIN_TRIM else (1, "deg")
        values = [row[figure] for row in tables[trim]]
        span, step, monotonic = table_figures(values)
        # distance from the null to the nearer end of the trim's reach
        reach = min(abs(values[0]), abs(values[-1])) if values[0] * values[-1] < 0 else \
            -min(abs(values[0]), abs(values[-1]))
        _, ratio = worst_switch({n: ron[n] for n in names if legs[n][0] == trim},
                                {n: leg[n] for n in names if legs[n][0] == trim})
        print(f"{trim}_span_{unit} = {span:.3f}")
        print(f"{trim}_max_step_{unit} = {step:.3f}")
        print(f"{trim}_monotonic = {int(monotonic)}")
        print(f"{trim}_null_margin_{unit} = {reach:.3f}")
        print(f"{trim}_switch_ratio = {ratio:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
