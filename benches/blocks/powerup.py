#!/usr/bin/env python3
"""Bias settling of the whole shifter from a supply ramp, and the logic's wait before its first hold."""

import math
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from vmps import bench, codes, measure                      # noqa: E402
from vmps.measure import MeasureError                       # noqa: E402
from vmps.trim import MID_CODE, SPICEINIT                   # noqa: E402

NS = 1e-9
RAMP = 100 * NS              # a fast supply and reference ramp, the worst case for the wait
STOP = 6000 * NS
CLOCK = 25 * NS
TAIL = 500 * NS
# 1 mV on a gm gate moves its cell's current by about 1.4% (gm/Id 14)
TOLERANCE = {"gate": 1e-3, "vcm": 1e-3, "vsteer": 2e-3}
NODES = {"gate": ("xdut.i_p", "xdut.i_n", "xdut.q_p", "xdut.q_n"), "vcm": ("xdut.vcm",),
         "vsteer": ("xdut.vsteer",)}

DECK = """* powerup: supply ramp of the whole shifter with the logic held in reset
.include {header}
.include {netlist}
.include {top}

* SUPPLY, REFERENCE AND PORTS
Vdd vdd 0 pwl(0 0 {ramp_ns}n {vdd})
Iref vdd iref pwl(0 0 {ramp_ns}n 20u)
Rsp rfin_p 0 50
Rsn rfin_n 0 50
Rlp vdd rfout_p 50
Rln vdd rfout_n 50
Ccmp cmp_out 0 5f
{dut}

* CONTROL LINES
* The logic's outputs ride on the ramping supply, at their reset levels.
{lines}

.control
set num_threads=1
save {saved} i(vdd)
tran 1n {stop_ns}n 0 2n
wrdata powerup.txt {saved}
meas tran supply_current avg i(vdd) from={tail_from_ns}n to={stop_ns}n
echo supply_found $&supply_current
.endc
.end
"""


def reset_levels(vdd):
    """Each control line at its reset level: state 0 of the maximum-gain table, trims at
    mid code, the detector off, no hold and no compare."""
    code_i, code_q = codes.read_table(name="max")[0]
    levels = bench.code_levels(code_i, code_q, MID_CODE, MID_CODE, vdd)
    return {line: levels.get(line, 0.0) for line in bench.control_lines()}


def deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    lines = [f"V_{line} {line} {'vdd' if level > 0 else '0'} 0"
             for line, level in reset_levels(vdd).items()]
    saved = " ".join(f"v({node})" for group in NODES.values() for node in group)
    return DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], top=bench.TOP,
                       vdd=vdd, ramp_ns=RAMP / NS, stop_ns=STOP / NS, dut=bench.dut_line(),
                       lines="\n".join(lines), saved=saved, tail_from_ns=(STOP - TAIL) / NS)


def main():
    env = bench.signoff_env()
    workdir = Path(env["SIGNOFF_DIR"])
    (workdir / ".spiceinit").write_text(SPICEINIT)
    (workdir / "powerup.sp").write_text(deck(env))
    result = subprocess.run(["ngspice", "-b", "powerup.sp"], cwd=workdir, capture_output=True, text=True)
    (workdir / "powerup.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"error: ngspice failed, see {workdir / 'powerup.log'}", file=sys.stderr)
        return 2

    names = [node for group in NODES.values() for node in group]
    try:
        times, columns = measure.read_wrdata(workdir / "powerup.txt", len(names))
        waves = dict(zip(names, columns))
        settle = {}
        for group, nodes in NODES.items():
            worst = 0.0
            for node in nodes:
                time, final = measure.settle_time(times, waves[node], TOLERANCE[group], TAIL)
                print(f"{node}: {final:.4f} V, within {TOLERANCE[group] * 1e3:.0f} mV"
                      f" {max(0.0, time - RAMP) / NS:.0f} ns after the ramp")
                worst = max(worst, time - RAMP)
            settle[group] = max(0.0, worst)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    found = re.findall(r"^supply_found[ \t]+(\S+)[ \t]*$", result.stdout, re.MULTILINE)
    if len(found) != 1:
        print("error: the supply current was not measured", file=sys.stderr)
        return 2
    # core and buffer with the detector off, as after calibration
    print(f"idle_power_mw = {-float(found[0]) * float(env['SIGNOFF_VDD']) * 1e3:.2f}")
    for group, time in settle.items():
        print(f"{group}_settle_ns = {time / NS:.0f}")
    print(f"wait_clocks = {math.ceil(max(settle.values()) / CLOCK)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
