#!/usr/bin/env python3
"""Comparator decisions on the detector's floating holds, with the calibration's clock phases."""

import bisect
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from vmps import bench, measure, timing                       # noqa: E402
from vmps.measure import MeasureError                         # noqa: E402
from vmps.trim import Shifter, trim_search                    # noqa: E402

import det_slope                                              # noqa: E402

NS = 1e-9
# holds, reset and cmp_clk as the logic drives them
LOGIC = timing.calibration_timing()
CLOCK = LOGIC.clock
WAKE = 2 * CLOCK
EDGE = 80e-12
LEAD = 1 * NS             # a tone's amplitude steps this far ahead of its hold, as in the detector's deck
DIFFERENCE = 2e-3
PRIME = 20e-3             # opposite difference ahead of a lone compare, so that out must switch
POINTS = 5
TABLE_POINTS = 4          # drives of each hold's table, besides the I-only and sum drives
TABLE_SPAN_DB = 0.5       # the table reaches this far past the I-only and sum drives
TOLERANCE = 0.1e-3        # the held difference after the correction is within this of the one asked
SMALLEST_STOP = 0.05e-3   # the search for the smallest difference ends here
SMALLEST_STEPS = 8
REGENERATION = 0.1        # latch nodes apart by this fraction of vdd: the latch has committed

DECK = """* {name}: vmps_cmp on the detector's floating holds
.include {header}
.include {cells}
.include {netlist}

* DETECTOR, COMPARATOR AND BIAS
* Keep these first and in this order in every deck of the model, so that a sample's
* detector and comparator draw the same mismatch in each.
Xdet {inputs} hold_a hold_b reset en va vb vdet vdd 0 vmps_det
Xcmp vb va clk out valid vdd 0 vmps_cmp
{bias}
* CONTROL LINES AND THE LOGIC'S INPUTS
Xbha hold_a_src 0 0 vdd vdd hold_a sky130_fd_sc_hd__buf_2
Xbhb hold_b_src 0 0 vdd vdd hold_b sky130_fd_sc_hd__buf_2
Xbrs reset_src 0 0 vdd vdd reset sky130_fd_sc_hd__buf_2
Xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
Xbout out 0 0 vdd vdd out_q sky130_fd_sc_hd__buf_2
Xbvalid valid 0 0 vdd vdd valid_q sky130_fd_sc_hd__buf_2
Vhold_a hold_a_src 0 pwl({hold_a})
Vhold_b hold_b_src 0 pwl({hold_b})
Vreset reset_src 0 pwl({reset})
Vclk clk_src 0 pwl({clock})

* SUPPLY
Vdd vdd 0 {vdd}
{drive}
.control
set num_threads=1
{setup}save v(va) v(vb) v(clk) v(out) v(valid) v(xcmp.op) v(xcmp.on)
tran 5p {stop_ns:.2f}n 0 20p
wrdata {name}.txt v(va) v(vb) v(clk) v(out) v(valid) v(xcmp.op) v(xcmp.on)
.endc
.end
"""

# DRIVES
SOURCE_DRIVE = """
* LEVEL SOURCE
* The detector's gain stages are off, and a source on its filter node stands in for the
* rectifier, so each hold takes an exact level.
Vrf rf 0 0
Vdet vdet 0 0
Ven en 0 0
Vlevel xdet.filt 0 pwl({level})
"""

TONE_BIAS = """Xbias iref vcm vsteer vbuf vdet vdd 0 vmps_bias
Xbuf out_p out_n rfout_p rfout_n vbuf vdd 0 vmps_buf
"""

TONE_DRIVE = """
* BIAS AND TONE
* The loads' 100 ohm, the steering array's output capacitance and the output buffer load
* the detector's input as in the detector's own deck. The level line holds each hold's
* amplitude a side at out_p/out_n, scaled by the .ac ratio.
Ven en 0 {vdd}
Vref vdd_ref 0 {vdd}
Iref vdd_ref iref 20u
Ccm vcm 0 1p
Rlp vdd rfout_p 50
Rln vdd rfout_n 50
""" + det_slope.STAND_IN

TONE_SETUP = """ac lin 1 {frequency} {frequency}
let ratio = abs(v(out_p) - v(out_n)) / 2
let gain = 1 / ratio
alter vscale dc = gain
"""


@dataclass
class Decision:
    level: float              # mean of the two held levels asked for, V
    difference: float         # vb - va asked for, V
    held: float               # vb - va on the holds just before cmp_clk rises, V
    common: float             # mean of the holds at the same time, V
    decided: bool             # valid high and out right at the sampling edge
    out: bool                 # out at the sampling edge
    valid: bool               # valid at the sampling edge
    decision: float           # cmp_clk rising to out and valid settled, s (inf if never)
    margin: float             # sampling edge less the decision, s
    kick: float               # change of vb - va from before the edge to the latch's commit, V
    kick_common: float        # change of the holds' mean over the same time, V


@dataclass(frozen=True)
class Tone:
    amplitudes: list          # (hold A, hold B) amplitude a side at out_p/out_n for each pair, V
    dc: float                 # the shifter's output DC level, V


def amplitude_for(points, level):
    """Tone amplitude at which a hold's table of (amplitude, held level) gives a held level.

    The table is interpolated on log amplitude between its nonzero points, and extrapolated
    from its end segments past them.
    """
    table = sorted((amplitude, held) for amplitude, held in points if amplitude > 0)
    if len(table) < 2:
        raise MeasureError("a hold's table needs two nonzero amplitudes or more")
    if any(b[1] >= a[1] for a, b in zip(table, table[1:])):
        raise MeasureError("a hold's held level does not fall as its drive rises")
    k = next((k for k in range(len(table) - 2) if level >= table[k + 1][1]), len(table) - 2)
    (low, above), (high, below) = table[k], table[k + 1]
    return low * math.exp((level - above) / (below - above) * math.log(high / low))


def hold_amplitudes(targets, tables):
    """Tone amplitudes (hold A, hold B) for each pair of held levels asked, from each hold's own table."""
    return [(amplitude_for(tables["a"], a), amplitude_for(tables["b"], b)) for a, b in targets]


def schedule(pairs, vdd, amplitudes=None):
    """Hold A, hold B and a compare for each (level, difference), with the logic's phases.

    A hold opens with det_reset on a rising edge, the reset ends on the falling edge, the
    hold closes on the falling edge of its last clock, and cmp_clk is high for the clock
    after hold B. The level line steps to each hold's level as its hold opens, as the codes
    do. Given amplitudes, one (hold A, hold B) a pair, it carries the tone's amplitude
    instead and steps LEAD ahead of the hold.
    """
    level, hold_a, hold_b, reset, clock = (det_slope.Line() for _ in range(5))
    time = WAKE
    edges = []
    for index, (mean, difference) in enumerate(pairs):
        if amplitudes is None:
            values, lead = (mean - difference / 2, mean + difference / 2), 0.0
        else:
            values, lead = amplitudes[index], LEAD
        for hold, value in zip((hold_a, hold_b), values):
            level.set(time - lead, value, EDGE)
            hold.set(time, vdd, EDGE)
            reset.set(time, vdd, EDGE)
            reset.set(time + LOGIC.reset, 0, EDGE)
            hold.set(time + LOGIC.hold, 0, EDGE)
            time += LOGIC.hold_period
        clock.set(time, vdd, EDGE)
        clock.set(time + LOGIC.compare, 0, EDGE)
        edges.append(time)
        time += LOGIC.compare
    lines = {"level": level, "hold_a": hold_a, "hold_b": hold_b, "reset": reset, "clock": clock}
    return {k: v.text() for k, v in lines.items()}, edges, time + CLOCK


def crossing(times, values, threshold, start, stop, rising=True):
    for k in range(max(1, bisect.bisect_right(times, start)), len(times)):
        if times[k - 1] >= stop:
            break
        a, b = values[k - 1], values[k]
        if (a < threshold <= b) if rising else (a > threshold >= b):
            return times[k - 1] + (threshold - a) / (b - a) * (times[k] - times[k - 1])
    return None


def value_at(times, values, time):
    k = max(1, bisect.bisect_left(times, time))
    if k >= len(times):
        raise MeasureError(f"waveform ends before {time:.3e} s")
    span = times[k] - times[k - 1]
    return values[k - 1] + (values[k] - values[k - 1]) * (time - times[k - 1]) / span if span else values[k]


def deck_text(env, pairs, name, tone=None):
    """The deck of one run of compares, with its edges of cmp_clk."""
    vdd = float(env["SIGNOFF_VDD"])
    lines, edges, stop = schedule(pairs, vdd, None if tone is None else tone.amplitudes)
    if tone is None:
        parts = {"inputs": "rf rf", "bias": "", "setup": "",
                 "drive": SOURCE_DRIVE.format(level=lines["level"])}
    else:
        frequency = f"{bench.FREQUENCY:g}"
        parts = {"inputs": "out_p out_n", "bias": TONE_BIAS,
                 "setup": TONE_SETUP.format(frequency=frequency),
                 "drive": TONE_DRIVE.format(vdd=vdd, level=lines["level"], dc=f"{tone.dc:.4f}",
                                            frequency=frequency)}
    text = DECK.format(
        header=env["SIGNOFF_HEADER"], cells=det_slope.STANDARD_CELLS, netlist=env["SIGNOFF_NETLIST"],
        vdd=vdd, stop_ns=stop * 1e9, name=name, hold_a=lines["hold_a"], hold_b=lines["hold_b"],
        reset=lines["reset"], clock=lines["clock"], **parts)
    return text, edges


def compares(env, pairs, name="cmp_decision", tone=None):
    """Run one deck over the (level, difference) pairs in order and read each decision.
    Given a Tone, the detector's own chain sets each hold, and the difference it holds can
    differ from the one asked."""
    workdir = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    text, edges = deck_text(env, pairs, name, tone)
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(text)
    failed = [line for line in text.splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode or failed:
        raise MeasureError(f"{name}: transient failed: {failed[0] if failed else result.returncode}")

    times, (va, vb, clk, out, valid, op, on) = measure.read_wrdata(workdir / f"{name}.txt", 7)
    half = vdd / 2
    apart = [abs(p - n) for p, n in zip(op, on)]
    found = []
    for (mean, difference), edge in zip(pairs, edges):
        sample = edge + LOGIC.compare
        rise = crossing(times, clk, half, edge - 1 * NS, edge + LOGIC.compare / 2)
        if rise is None:
            raise MeasureError(f"cmp_clk does not rise near {edge * 1e9:.1f} ns")
        before = rise - 0.2 * NS
        held = value_at(times, vb, before) - value_at(times, va, before)
        common = (value_at(times, vb, before) + value_at(times, va, before)) / 2
        out_value = value_at(times, out, sample) > half
        valid_value = value_at(times, valid, sample) > half
        out_before = value_at(times, out, rise) > half

        # settled when valid has risen and out, if it switches, has crossed too
        settled = crossing(times, valid, half, rise, sample + 2 * NS)
        if settled is not None and out_value != out_before:
            switched = crossing(times, out, half, rise, sample + 2 * NS, rising=out_value)
            settled = None if switched is None else max(settled, switched)
        decision = math.inf if settled is None else settled - rise

        commit = crossing(times, apart, REGENERATION * vdd, rise, sample)
        probe = commit if commit is not None else sample
        kick = value_at(times, vb, probe) - value_at(times, va, probe) - held
        kick_common = (value_at(times, vb, probe) + value_at(times, va, probe)) / 2 - common

        # a tone-set hold can hold a small difference of the other sign
        right = out_value == ((difference if tone is None else held) > 0)
        found.append(Decision(level=mean, difference=difference, held=held, common=common,
                              decided=valid_value and right and decision < sample - rise,
                              out=out_value, valid=valid_value, decision=decision,
                              margin=sample - rise - decision, kick=kick, kick_common=kick_common))
    return found


def compare(env, level, difference, name="cmp_compare"):
    """One decision at a held level and difference, after a compare that leaves out opposite."""
    prime = -math.copysign(PRIME, difference)
    return compares(env, [(level, prime), (level, difference)], name=name)[1]


def both_signs(env, level, difference, name):
    """Decisions at +difference and -difference, each with out starting opposite."""
    pairs = [(level, -PRIME), (level, difference), (level, -difference)]
    return compares(env, pairs, name=name)[1:]


def detector_range(env):
    """Held levels at the I-only and sum drives, each hold's table of held level against
    drive, and the shifter's output DC level.

    The holds are read in the compares' own deck, as a compare reads them, so that the
    tables hold the detector that the compares use, mismatch and all. The table reaches
    from a little below both drives to a little above.
    """
    shifter = Shifter(env, name="drive")
    try:
        trims = trim_search(shifter)
        amplitudes, dc_out = det_slope.drives(shifter, trims)
    finally:
        shifter.close()

    low, high = sorted((amplitudes["single_i"], amplitudes["pair_sum"]))
    first, last = low * 10 ** (-TABLE_SPAN_DB / 20), high * 10 ** (TABLE_SPAN_DB / 20)
    drives = [first * (last / first) ** (k / (TABLE_POINTS - 1)) for k in range(TABLE_POINTS)]
    both = [amplitudes["single_i"], amplitudes["pair_sum"]] + drives
    found = compares(env, [(0.0, 0.0)] * len(both), name="cmp_decision_table",
                     tone=Tone([(drive, drive) for drive in both], dc_out))
    tables = {"a": [], "b": []}
    for drive, held in zip(drives, found[2:]):
        tables["a"].append((drive, held.common - held.held / 2))
        tables["b"].append((drive, held.common + held.held / 2))
    single = found[0].common - found[0].held / 2
    summed = found[1].common + found[1].held / 2
    return single, summed, tables, dc_out


def corrected_targets(pairs, found):
    """Held levels (hold A, hold B) to ask for in a second run, from the first run's holds.

    Each hold's mean is moved back by its error. The difference held is the one asked
    times a gain plus an offset, both set by the tables against the detector in this deck,
    and a pair of opposite differences at one level gives both. A pair without its
    opposite has its difference moved back by its error alone.
    """
    opposite = {(level, difference): held for (level, difference), held in
                zip(pairs, (d.held for d in found))}
    targets = []
    for (level, difference), first in zip(pairs, found):
        other = opposite.get((level, -difference))
        if other is None:
            target = 2 * difference - first.held
        else:
            gain = (first.held - other) / (2 * difference)
            if gain < 0.2:
                raise MeasureError(f"the holds at {level:.4f} V follow the asked difference "
                                   f"with a gain of {gain:.2f}")
            target = (difference - (first.held + other) / 2) / gain
        common = 2 * level - first.common
        targets.append((common - target / 2, common + target / 2))
    return targets


def tone_compares(env, pairs, tables, dc_out):
    """Compares with each hold set by the tone from the tables, run a second time with the
    levels asked corrected by the first run's holds where a held difference missed."""
    targets = [(level - difference / 2, level + difference / 2) for level, difference in pairs]
    found = compares(env, pairs, tone=Tone(hold_amplitudes(targets, tables), dc_out))
    if missed(found) > TOLERANCE:
        corrected = corrected_targets(pairs, found)
        found = compares(env, pairs, name="cmp_decision_corrected",
                         tone=Tone(hold_amplitudes(corrected, tables), dc_out))
    if missed(found) > TOLERANCE:
        worst = max(found[1:], key=lambda d: abs(d.held - d.difference))
        raise MeasureError(f"{worst.difference * 1e3:.3f} mV asked at {worst.level:.4f} V held "
                           f"{worst.held * 1e3:.3f} mV after the correction")
    return found


def missed(found):
    """Largest miss of a held difference, leaving out the first compare, which only sets out."""
    return max(abs(d.held - d.difference) for d in found[1:])


def smallest(env, level):
    """Smallest difference, on a log scale from 2 mV down, that decides both signs in time.
    The source on the filter node sets each difference exactly, which the tone would need a
    correction run at every step to do."""
    high, low = DIFFERENCE, SMALLEST_STOP
    if not all(d.decided for d in both_signs(env, level, high, "cmp_smallest")):
        return math.inf
    if all(d.decided for d in both_signs(env, level, low, "cmp_smallest")):
        return low
    for _ in range(SMALLEST_STEPS):
        middle = math.sqrt(high * low)
        if all(d.decided for d in both_signs(env, level, middle, "cmp_smallest")):
            high = middle
        else:
            low = middle
    return high


def main():
    env = bench.signoff_env()
    try:
        single, summed, tables, dc_out = detector_range(env)
        low, high = min(single, summed), max(single, summed)
        levels = [low + (high - low) * k / (POINTS - 1) for k in range(POINTS)]
        pairs = [(levels[0], -PRIME)]
        for level in levels:
            pairs += [(level, DIFFERENCE), (level, -DIFFERENCE)]
        decisions = tone_compares(env, pairs, tables, dc_out)[1:]
        by_level = [decisions[2 * k:2 * k + 2] for k in range(POINTS)]
        for level, (positive, negative) in zip(levels, by_level):
            print(f"level {level:.4f} V: decision {positive.decision * 1e9:.2f} ns and "
                  f"{negative.decision * 1e9:.2f} ns, held {positive.held * 1e3:.3f} mV and "
                  f"{negative.held * 1e3:.3f} mV, kick {positive.kick * 1e3:.2f} mV and "
                  f"{negative.kick * 1e3:.2f} mV, common kick {positive.kick_common * 1e3:.1f} mV, "
                  f"decided {int(positive.decided)} {int(negative.decided)}")
        worst_level, (positive, negative) = min(
            zip(levels, by_level), key=lambda item: min(d.margin for d in item[1]))
        least = smallest(env, worst_level)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"level_single_v = {single:.4f}")
    print(f"level_sum_v = {summed:.4f}")
    print(f"level_worst_v = {worst_level:.4f}")
    print(f"decision_ns_pos = {positive.decision * 1e9:.3f}")
    print(f"decision_ns_neg = {negative.decision * 1e9:.3f}")
    print(f"decision_margin_ns = {min(positive.margin, negative.margin) * 1e9:.3f}")
    print(f"decided = {int(all(d.decided for pair in by_level for d in pair))}")
    print(f"smallest_mv = {least * 1e3:.4f}")
    print(f"kick_mv = {max(positive.kick, negative.kick, key=abs) * 1e3:.3f}")
    print(f"kick_common_mv = {max(positive.kick_common, negative.kick_common, key=abs) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
