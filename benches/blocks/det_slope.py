#!/usr/bin/env python3
"""Detector slope, settling and droop at the drive that the shifter gives its codes."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from vmps import bench, codes, measure, timing                # noqa: E402
from vmps.measure import MeasureError                         # noqa: E402
from vmps.trim import EQUAL, EQUAL_NEG, Shifter, trim_search  # noqa: E402

TONE_V = 0.2828           # open-circuit differential amplitude of -10 dBm from 50 ohm a side
STEP_DB = 0.5
NS = 1e-9
WAKE = 50 * NS
# holds and reset as the logic drives them
LOGIC = timing.calibration_timing()
HOLD = LOGIC.hold
RESET = LOGIC.reset
DROOP = 125 * NS          # five 40 MHz clocks
PERIOD = 1 / bench.FREQUENCY
CODES = {"single_i": codes.I_ONLY, "single_q": codes.Q_ONLY,
         "pair_sum": (EQUAL, EQUAL), "pair_difference": (EQUAL, EQUAL_NEG)}
TRANSIENT = """save v(va) v(vb) v(cmp_out) i(vdet_meter) v(out_p) v(out_n) v(xdet.rect)
tran 5p {stop_ns:.1f}n 0 10p
wrdata det_slope.txt v(va) v(vb) v(cmp_out) i(vdet_meter) v(out_p) v(out_n)
"""
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# the shifter's output node, as the detector's decks drive it
STAND_IN = """Vscale scale 0 1
Vlevel level 0 pwl({level})
Bsp mid_p 0 v = {dc} + v(scale)*v(level)*sin(2*pi*{frequency}*time)
Bsn mid_n 0 v = {dc} - v(scale)*v(level)*sin(2*pi*{frequency}*time)
Vacp mid_p src_p dc 0 ac 1
Vacn mid_n src_n dc 0 ac 1 180
Rsp src_p out_p 100
Rsn src_n out_n 100
Cop out_p 0 130f
Con out_n 0 130f
"""

DECK = """* det_slope: vmps_det held levels at the shifter's drive
.include {header}
.include {cells}
.include {netlist}

* DETECTOR, COMPARATOR, BIAS AND BUFFER
* first, in the top level's order, so that they draw the shifter session's mismatch
Xdet det_p det_n hold_a hold_b reset en va vb vdet vdd_det 0 vmps_det
Xcmp va vb clk cmp_out cmp_valid vdd 0 vmps_cmp
Xbias iref vcm vsteer vbuf vdet vdd 0 vmps_bias
Xbuf out_p out_n rfout_p rfout_n vbuf vdd 0 vmps_buf

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vdet_meter vdd vdd_det 0
Vref vdd_ref 0 {vdd}
Iref vdd_ref iref 20u
Ccm vcm 0 1p

* DRIVE
* The loads' 100 ohm and the steering array's output capacitance stand in for the
* shifter's output node. The amplitude at out_p/out_n follows the level line, which
* holds the shifter's amplitude for each code in turn, scaled by the .ac ratio.
""" + STAND_IN + """
* CONTROL LINES
Vhold_a hold_a_src 0 pwl({hold_a})
Vhold_b hold_b_src 0 pwl({hold_b})
Vreset reset_src 0 pwl({reset})
Ven en_src 0 pwl({en})
Vclk clk_src 0 pwl({clock})
Xbha hold_a_src 0 0 vdd vdd hold_a sky130_fd_sc_hd__buf_2
Xbhb hold_b_src 0 0 vdd vdd hold_b sky130_fd_sc_hd__buf_2
Xbrs reset_src 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
Xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* PROBES AND LOADS
Vprobe_p out_p det_p 0
Vprobe_n out_n det_n 0
Rlp vdd rfout_p 50
Rln vdd rfout_n 50
Cload cmp_out 0 5f
Cvalid cmp_valid 0 5f

.control
set num_threads=1
ac lin 1 {frequency} {frequency}
let ratio = abs(v(out_p) - v(out_n)) / 2
echo "ac_ratio = $&ratio"
let admittance = i(vprobe_p) / v(out_p)
let input_ff = imag(admittance) / (2 * pi * {frequency}) * 1e15
let input_kohm = 1 / real(admittance) / 1000
echo "det_input_ff = $&input_ff"
echo "det_input_kohm = $&input_kohm"
let gain = 1 / ratio
alter vscale dc = gain
{transient}.endc
.end
"""


class Line:
    def __init__(self, level=0.0):
        self.points = [(0.0, level)]

    def set(self, time, level, edge=80e-12):
        self.points.append((time, self.points[-1][1]))
        self.points.append((time + edge, level))

    def text(self):
        return " ".join(f"{t * 1e9:.4f}n {v:.6g}" for t, v in self.points)


def drives(shifter, trims):
    """Amplitude a side at out_p/out_n for each code pair at -10 dBm, and their DC level."""
    found = {}
    for name, (code_i, code_q) in CODES.items():
        shifter.set_codes(code_i, code_q, trims)
        values = shifter.session.values(
            f"ac lin 1 {bench.FREQUENCY:g} {bench.FREQUENCY:g}\n"
            "let amp = abs(v(xdut.out_p) - v(xdut.out_n)) / abs(v(sp) - v(sn))\n"
            "echo amp $&amp", ["amp"])
        found[name] = values["amp"][0] * TONE_V / 2
    values = shifter.session.values("op\necho dc_out $&v(xdut.out_p)", ["dc_out"])
    return found, values["dc_out"][0]


def schedule(amplitudes, vdd):
    """Two holds a code, the second 0.5 dB up, a droop wait and a compare, then the last
    code's holds swapped and a second compare that must decide the other way."""
    level, hold_a, hold_b, reset, enable, clock = (Line() for _ in range(6))
    enable.set(0.0, vdd)
    time = WAKE
    windows = {}
    for name, amplitude in amplitudes.items():
        for hold, factor in ((hold_a, 1.0), (hold_b, 10 ** (STEP_DB / 20))):
            level.set(time - 1 * NS, amplitude * factor)
            reset.set(time, vdd)
            hold.set(time, vdd)
            reset.set(time + RESET, 0)
            hold.set(time + HOLD, 0)
            windows.setdefault(name, []).append((time, time + HOLD))
            time += LOGIC.hold_period
    droop = (time, time + DROOP)
    time += DROOP
    edges = []
    for first in (True, False):
        if not first:
            # The comparator wakes up in either state, so one compare alone could read the
            # level it woke with. The swapped holds make the second compare switch.
            time += 25 * NS
            for hold, factor in ((hold_a, 10 ** (STEP_DB / 20)), (hold_b, 1.0)):
                level.set(time - 1 * NS, amplitude * factor)
                reset.set(time, vdd)
                hold.set(time, vdd)
                reset.set(time + RESET, 0)
                hold.set(time + HOLD, 0)
                time += LOGIC.hold_period
        clock.set(time, vdd)
        clock.set(time + 12.5 * NS, 0)
        edges.append(time)
        time += 25 * NS
    lines = {"level": level, "hold_a": hold_a, "hold_b": hold_b, "reset": reset,
             "en": enable, "clock": clock}
    return {k: v.text() for k, v in lines.items()}, windows, droop, edges, time


def cycle_mean(times, values, stop):
    return average(times, values, stop - PERIOD, stop)


def average(times, values, start, stop):
    if stop <= start or not times or times[0] > start or times[-1] < stop:
        raise MeasureError(f"waveform does not cover {start:.3e} to {stop:.3e} s")
    total = 0.0
    for k in range(1, len(times)):
        a, b = max(times[k - 1], start), min(times[k], stop)
        if b > a:
            # trapezoid of the part of the step inside the window
            slope = (values[k] - values[k - 1]) / (times[k] - times[k - 1])
            va = values[k - 1] + slope * (a - times[k - 1])
            vb = values[k - 1] + slope * (b - times[k - 1])
            total += 0.5 * (va + vb) * (b - a)
    return total / (stop - start)


def settling(times, values, start, stop, tolerance=1e-3):
    """Time from start after which the one-cycle mean stays within tolerance of its end value."""
    final = cycle_mean(times, values, stop)
    step = PERIOD / 4
    settled = stop
    probe = stop
    while probe - PERIOD >= start:
        if abs(cycle_mean(times, values, probe) - final) > tolerance:
            break
        settled = probe
        probe -= step
    # a cycle mean stands for the middle of its cycle
    return max(0.0, settled - PERIOD / 2 - start)


def main():
    env = bench.signoff_env()
    workdir = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    shifter = Shifter(env, name="drive")
    try:
        trims = trim_search(shifter)
        amplitudes, dc_out = drives(shifter, trims)
    finally:
        shifter.close()

    lines, windows, droop, edges, stop = schedule(amplitudes, vdd)
    deck = workdir / "det_slope.sp"
    deck.write_text(DECK.format(
        header=env["SIGNOFF_HEADER"], cells=STANDARD_CELLS, netlist=env["SIGNOFF_NETLIST"],
        vdd=vdd, dc=f"{dc_out:.4f}", frequency=f"{bench.FREQUENCY:g}",
        transient=TRANSIENT.format(stop_ns=stop * 1e9), **lines))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    (workdir / "det_slope.log").write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if re.search(r"\berror\b", line, re.I)]
    if result.returncode or failed:
        print(f"error: transient failed: {failed[0] if failed else result.returncode}", file=sys.stderr)
        return 2

    loading = {}
    for name in ("det_input_ff", "det_input_kohm"):
        match = re.search(rf"^{name} = (\S+)$", result.stdout, re.M)
        if not match:
            print(f"error: the .ac printed no {name}", file=sys.stderr)
            return 2
        loading[name] = float(match.group(1))

    try:
        times, (va, vb, out, current, out_p, out_n) = measure.read_wrdata(workdir / "det_slope.txt", 6)
        slopes, settles = {}, []
        for name, ((a0, a1), (b0, b1)) in windows.items():
            level_a = cycle_mean(times, va, a1)
            level_b = cycle_mean(times, vb, b1)
            slopes[name] = (level_a - level_b) / STEP_DB * 1e3  # the held level falls as the drive rises
            settles += [settling(times, va, a0, a1), settling(times, vb, b0, b1)]
            difference = [p - n for t, p, n in zip(times, out_p, out_n) if a0 + RESET < t < a1]
            swing = (max(difference) - min(difference)) / 4
            print(f"{name}: drive {amplitudes[name] * 1e3:.1f} mV a side (transient {swing * 1e3:.1f} mV), "
                  f"held {level_a:.4f} V and {level_b:.4f} V, {slopes[name]:.1f} mV/dB")
        start, end = droop
        droops = [abs(cycle_mean(times, wave, end) - cycle_mean(times, wave, start + 1 * NS + PERIOD)) * 1e3
                  for wave in (va, vb)]
        # each compare is read 20 ns after its edge, from the SR latch
        decisions = []
        for edge in edges:
            held_a = cycle_mean(times, va, edge)
            held_b = cycle_mean(times, vb, edge)
            decided = cycle_mean(times, out, edge + 20 * NS) > vdd / 2
            decisions.append((decided, held_a > held_b))
        if decisions[0][1] == decisions[1][1]:
            raise MeasureError("the swapped holds did not swap the held levels")
        on_current = average(times, current, windows["single_i"][0][0] - 10 * NS,
                                      windows["single_i"][0][0] - 2 * NS)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"trim_rc_code = {trims['rc']}")
    print(f"trim_rs1_code = {trims['rs1']}")
    print(f"out_dc_v = {dc_out:.4f}")
    for name, value in amplitudes.items():
        print(f"drive_{name}_mv = {value * 1e3:.2f}")
    for name, value in slopes.items():
        print(f"slope_{name}_mv_per_db = {value:.2f}")
    print(f"slope_mv_per_db_single = {min(slopes['single_i'], slopes['single_q']):.2f}")
    print(f"slope_mv_per_db_pair = {min(slopes['pair_sum'], slopes['pair_difference']):.2f}")
    print(f"slope_mv_per_db = {min(slopes.values()):.2f}")
    held = [cycle_mean(times, wave, end) for pair in windows.values()
            for wave, (_, end) in zip((va, vb), pair)]
    print(f"level_min_v = {min(held):.4f}")
    print(f"level_max_v = {max(held):.4f}")
    print(f"settle_ns = {max(settles) * 1e9:.2f}")
    print(f"droop_mv = {max(droops):.3f}")
    print(f"cmp_right = {int(all(decided == expected for decided, expected in decisions))}")
    print(f"det_current_ma = {abs(on_current) * 1e3:.3f}")
    for name, value in loading.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
