#!/usr/bin/env python3
"""QAF trim tables and trim switch drive on the whole shifter, small-signal."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from vmps import bench, codes, measure                      # noqa: E402
from vmps.trim import (COARSE_PHASE_CODE, COARSE_TOP, COARSE_TRIM, GAIN_TRIM,   # noqa: E402
                       MID_CODE, PHASE_TRIM, Shifter, table_figures, worst_switch)

QAF = bench.ROOT / "cells" / "vmps_qaf.spice"
TRIMS = ("rs1", "rc", "cp")
LEG_VOLTS = 0.05


def trim_legs(text):
    """Each trim switch with its trim and the resistors or MIM capacitors on its leg node."""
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
        trim = re.match(r"(rs1|rc|cp)_t\d$", nodes[1])
        if not trim:
            continue
        leg = nodes[0]                 # every switch has its drain on the leg
        elements = [(other[1], other[3]) for other in devices
                    if ("res_" in other[1] or "cap_mim" in other[1]) and leg in other[2][:2]]
        if not elements:
            raise SystemExit(f"error: switch {name} has no leg resistor or capacitor")
        legs[name] = (trim.group(1), model, elements)
    if sorted({trim for trim, _, _ in legs.values()}) != sorted(TRIMS):
        raise SystemExit("error: the QAF netlist does not hold switches for every trim")
    return legs


def leg_replicas(legs):
    """A copy of every leg with its own source, to read each leg at this corner.

    A MIM leg is read by its impedance at the test frequency, so its source carries AC too.
    """
    lines = []
    for k, (name, (_, _, elements)) in enumerate(sorted(legs.items())):
        lines.append(f"Vleg{k} leg{k} 0 dc {LEG_VOLTS} ac {LEG_VOLTS}")
        for j, (model, params) in enumerate(elements):
            if "cap_mim" in model:
                lines.append(f"Xleg{k}c{j} leg{k} 0 {model} w={params['w']} l={params['l']} mf=1")
            else:
                lines.append(f"Xleg{k}r{j} leg{k} 0 0 {model} l={params['l']}")
    return "\n".join(lines) + "\n"


def is_mim(leg):
    return any("cap_mim" in model for model, _ in leg[2])


def finite_angles(values, count=None):
    values = list(values)
    if count is not None and len(values) != count:
        raise ValueError(f"expected {count} angles, got {len(values)}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"angle is not a finite number: {value!r}")
    return values


def coarse_pick(angles):
    """Coarse code that the first pass picks from the angles at its RS1 code and mid RC, one a code."""
    angles = finite_angles(angles, COARSE_TOP + 1)
    code = 0
    for bit in (2, 1):
        if code + bit < len(angles) and angles[code + bit] < 0:
            code += bit
    return code


def range_overlap(lower, upper):
    """RS1 codes of one coarse range that reach angles the next range also reaches."""
    lower, upper = finite_angles(lower), finite_angles(upper, len(lower))
    if len(lower) < 2:
        raise ValueError("a range needs two codes or more")
    start = upper[0]
    if start <= lower[0]:
        return float(len(lower) - 1)
    for code in range(len(lower) - 1):
        if lower[code] <= start <= lower[code + 1]:
            return len(lower) - 1 - (code + (start - lower[code]) / (lower[code + 1] - lower[code]))
    return 0.0


def main():
    env = bench.signoff_env()
    legs = trim_legs(QAF.read_text())
    names = sorted(legs)
    shifter = Shifter(env, name="qaf_trim", extra=leg_replicas(legs))
    try:
        # switch drive with every leg on
        shifter.set_codes(*codes.I_ONLY, {"rs1": 15, "rc": 15, "cp": COARSE_TOP})
        script = ["op"]
        for k, name in enumerate(names):
            model = legs[name][1]
            script += [f"let ron{k} = 1 / @m.xdut.xqaf.{name}.m{model}[gds]",
                       f"echo ron{k} $&ron{k}"]
            if not is_mim(legs[name]):
                script += [f"let leg{k} = {LEG_VOLTS} / abs(i(vleg{k}))", f"echo leg{k} $&leg{k}"]
        script.append(f"ac lin 1 {bench.FREQUENCY:g} {bench.FREQUENCY:g}")
        for k, name in enumerate(names):
            if is_mim(legs[name]):
                script += [f"let leg{k} = {LEG_VOLTS} / abs(i(vleg{k}))", f"echo leg{k} $&leg{k}"]
        found = shifter.session.values("\n".join(script),
                                       [f"{kind}{k}" for k in range(len(names)) for kind in ("ron", "leg")])
        ron = {name: found[f"ron{k}"][0] for k, name in enumerate(names)}
        leg = {name: found[f"leg{k}"][0] for k, name in enumerate(names)}

        def imbalance(trims):
            return measure.iq_imbalance(shifter.transfer(*codes.I_ONLY, trims),
                                        shifter.transfer(*codes.Q_ONLY, trims))

        mid = {PHASE_TRIM: MID_CODE, GAIN_TRIM: MID_CODE}
        first_pass = dict(mid, **{PHASE_TRIM: COARSE_PHASE_CODE})
        coarse_rows = [imbalance(dict(first_pass, **{COARSE_TRIM: code})) for code in range(COARSE_TOP + 1)]
        coarse = coarse_pick([angle for _, angle in coarse_rows])
        rs1_tables = [[imbalance(dict(mid, **{COARSE_TRIM: cp, PHASE_TRIM: code})) for code in range(16)]
                      for cp in range(COARSE_TOP + 1)]
        tables = {"rs1": rs1_tables[coarse], "cp": coarse_rows,
                  "rc": [imbalance(dict(mid, **{COARSE_TRIM: coarse, GAIN_TRIM: code}))
                         for code in range(16)]}
    finally:
        shifter.close()

    for cp, rows in enumerate(rs1_tables):
        for code, (gain, angle) in enumerate(rows):
            print(f"cp {cp} rs1 code {code:2d}: iq gain {gain:+6.3f} dB, iq angle {angle:+7.2f} deg")
    for trim in ("rc", "cp"):
        for code, (gain, angle) in enumerate(tables[trim]):
            print(f"{trim} code {code:2d}: iq gain {gain:+6.3f} dB, iq angle {angle:+7.2f} deg")
    for name in names:
        print(f"switch {name}: {ron[name]:7.1f} ohm on, leg {leg[name]:7.1f} ohm, "
              f"ratio {ron[name] / leg[name]:.3f}")

    # figures of RS1 and RC at the coarse code of the first pass
    gain_mid, angle_mid = tables[GAIN_TRIM][MID_CODE]
    print(f"coarse_code = {coarse}")
    print(f"iq_gain_mid_db = {gain_mid:.3f}")
    print(f"iq_phase_mid_deg = {angle_mid:.3f}")
    for trim in ("rs1", "rc"):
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

    # coarse bank
    rs1_angles = [[angle for _, angle in rows] for rows in rs1_tables]
    cp_angles = [angle for _, angle in tables["cp"]]
    steps = [b - a for a, b in zip(cp_angles, cp_angles[1:])]
    monotonic = all(table_figures(angles)[2] for angles in rs1_angles)
    _, cp_step, cp_monotonic = table_figures(cp_angles)
    _, ratio = worst_switch({n: ron[n] for n in names if legs[n][0] == "cp"},
                            {n: leg[n] for n in names if legs[n][0] == "cp"})
    print(f"cp_max_step_deg = {cp_step:.3f}")
    print(f"cp_min_step_deg = {min(steps):.3f}")
    print(f"cp_gain_span_db = {tables['cp'][-1][0] - tables['cp'][0][0]:.3f}")
    print(f"cp_monotonic = {int(cp_monotonic)}")
    print(f"cp_overlap_codes = {min(range_overlap(a, b) for a, b in zip(rs1_angles, rs1_angles[1:])):.2f}")
    print(f"rs1_max_step_all_deg = {max(table_figures(angles)[1] for angles in rs1_angles):.3f}")
    print(f"rs1_monotonic_all = {int(monotonic)}")
    print(f"cp_switch_ratio = {ratio:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
