"""Control-line waveforms and the decision schedule of the transient function bench."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from vmps import bench, codes

ROOT = Path(__file__).resolve().parent.parent
STATIC_PATH = ROOT / "benches" / "p1db_codes.spice"

NS = 1e-9
EDGE = 80e-12
START = 4 * NS            # first state, after the operating point settles
STATE = 6 * NS
SETTLE = 2 * NS           # part of each state left out of the phase measurement
DETECTOR_WAKE = 50 * NS   # two clocks for the detector's bias after det_en
RESET = 2 * NS
HOLD = 48 * NS           # two 40 MHz clocks less the edges, settling included
COMPARE = 25 * NS         # one 40 MHz clock, high for half of it
BEFORE = 0.5 * NS
SAMPLE = 20 * NS          # comparator output read after the clock falls, from its SR latch
MID = 8


@dataclass(frozen=True)
class Pair:
    """Two held levels compared in both orders, each with its own codes and trims."""
    name: str
    first: tuple          # (code_i, code_q)
    second: tuple
    trims: dict           # {"rs1": code, "rc": code}
    first_larger: bool


class Line:
    def __init__(self, level):
        self.points = [(0.0, level)]

    def set(self, time, level):
        if self.points[-1][1] == level:
            return
        if time == 0 and len(self.points) == 1:
            self.points = [(0.0, level)]
            return
        if time <= self.points[-1][0]:
            raise ValueError("edges out of order")
        self.points.append((time, self.points[-1][1]))
        self.points.append((time + EDGE, level))

    def pwl(self, high, invert=False):
        return " ".join(f"{t * 1e9:.4f}n {high if v != invert else 0}" for t, v in self.points)


def build(trims, pairs, vdd_symbol="vdd"):
    """Stimulus text, schedule rows and stop time for the states at trims, then the pairs."""
    if not pairs:
        raise ValueError("no decision pairs")
    names = bench.control_lines()
    lines = {name: Line(0) for name in names}
    schedule = []

    def apply(time, code_i, code_q, setting):
        for name, level in bench.code_levels(code_i, code_q, setting["rs1"], setting["rc"], 1).items():
            lines[name].set(time, int(level))

    table = codes.read_table(name="max")
    apply(0.0, *table[0], trims)
    for state, (code_i, code_q) in enumerate(table):
        begin = START + state * STATE
        if state:
            apply(begin, code_i, code_q, trims)
        schedule.append(("state", state, begin + SETTLE, begin + STATE, ""))
    time = START + len(table) * STATE
    schedule.append(("power", 0, START, time, ""))

    lines["det_en"].set(time, 1)
    time += DETECTOR_WAKE

    def compare(time, kind, name, first, second, setting, expect):
        for hold, code in (("hold_a", first), ("hold_b", second)):
            # reset overlaps the start of the hold, so the level is approached from
            # below with the hold capacitor cleared too
            apply(time, *code, setting)
            lines["det_reset"].set(time, 1)
            lines[hold].set(time, 1)
            lines["det_reset"].set(time + RESET, 0)
            lines[hold].set(time + HOLD, 0)
            time += HOLD + EDGE
        lines["cmp_clk"].set(time, 1)
        # the output is read just before the edge and after it, so every decision
        # must show a transition
        schedule.append((kind, name, time - BEFORE, time + SAMPLE, "1" if expect else "0"))
        lines["cmp_clk"].set(time + COMPARE / 2, 0)
        return time + COMPARE

    # The comparator wakes up in either state. A first compare that expects the
    # opposite of the first counted decision sets it, so that decision must switch too.
    first = pairs[0]
    time = compare(time, "primer", first.name, first.second, first.first, first.trims,
                   not first.first_larger)
    last = not first.first_larger
    for pair in pairs:
        orders = [(pair.first, pair.second, pair.first_larger),
                  (pair.second, pair.first, not pair.first_larger)]
        # every decision must differ from the one before, so that each one switches
        if orders[0][2] == last:
            orders.reverse()
        for order, (code_a, code_b, expect) in enumerate(orders):
            time = compare(time, "decision", f"{pair.name}{order}", code_a, code_b, pair.trims, expect)
            last = expect
    schedule.append(("end", 0, time, time, ""))

    text = ["* Every control line is driven by a kit inverter on vdd_logic from its inverted level."]
    for name in names:
        text.append(f"V_{name} {name}_src 0 PWL({lines[name].pwl('{' + vdd_symbol + '}', invert=True)})")
        text.append(f"Xdrv_{name} {name}_src 0 0 vdd_logic vdd_logic {name} sky130_fd_sc_hd__inv_2")
    return "\n".join(text) + "\n", schedule, time


def write_schedule(schedule, path):
    rows = ["kind,name,start_s,stop_s,expect"]
    rows += [f"{kind},{name},{start:.6e},{stop:.6e},{expect}" for kind, name, start, stop, expect in schedule]
    Path(path).write_text("\n".join(rows) + "\n")


def write_static(path=STATIC_PATH, state=0):
    """DC levels of every control line for one maximum-gain state, mid trims, detector off."""
    code_i, code_q = codes.read_table(name="max")[state]
    levels = bench.code_levels(code_i, code_q, MID, MID, 1)
    text = ["* Generated by vmps/stimulus.py (python3 -m vmps.stimulus); do not edit by hand.",
            f"* State {state} of the maximum-gain table, mid trims, detector powered down."]
    for name in bench.control_lines():
        level = "{vdd}" if levels.get(name, 0) else "0"
        text.append(f"V_{name} {name} 0 dc {level}")
    Path(path).write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    write_static()
    return 0


if __name__ == "__main__":
    sys.exit(main())
