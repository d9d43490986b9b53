"""Control-line waveforms and the decision schedule of the transient function bench."""

import argparse
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from vmps import bench, codes, timing
from vmps.trim import EQUAL, EQUAL_NEG

ROOT = Path(__file__).resolve().parent.parent
STATIC_PATH = ROOT / "benches" / "p1db_codes.spice"
CODES_RTL = ROOT / "rtl" / "vmps_codes.sv"

NS = 1e-9
EDGE = 80e-12
START = 4 * NS            # first state, after the operating point settles
STATE = 6 * NS
SETTLE = 2 * NS           # part of each state left out of the phase measurement
DETECTOR_WAKE = 50 * NS   # two clocks for the detector's bias after det_en
# The holds, the reset and the compare follow the logic: a hold opens with the reset on a
# rising edge, the reset ends half a clock later, the hold closes on the falling edge of its
# second clock, and cmp_clk is high for the clock after the second hold. The comparator's
# output and decision flag are read just before cmp_clk falls, where the logic samples them.
LOGIC = timing.calibration_timing()
RESET = LOGIC.reset
HOLD = LOGIC.hold
COMPARE = LOGIC.compare
BEFORE = 0.5 * NS
MID = 8
LOGIC_DELAY = 100e-12     # output delay of the logic and edge of its bridges

# LOGIC INPUTS
# select values of vmps_codes for the pairs' codes; 0 reads the phase-state table
SELECT_TABLE = 0
SELECT = {codes.I_ONLY: 1, codes.Q_ONLY: 2, (EQUAL, EQUAL): 3, (EQUAL, EQUAL_NEG): 4}
CODE_PREFIXES = ("i_s", "i_sb", "q_s", "q_sb", "bi0", "bq0")
LOGIC_INPUTS = [f"logic_phase_state{k}" for k in range(4, -1, -1)] + ["logic_backoff"] + \
    [f"logic_select{k}" for k in range(3, -1, -1)]
LOGIC_VECTORS = "function_logic.txt"
LOGIC_VVP = "function_logic.vvp"
LOGIC_TOP = "function_logic.sv"

# d_cosim holds every output at 0 until Icarus first runs, which is after the operating
# point. The wrapper therefore hands out each line relative to its level after reset (state 0
# of the maximum-gain table), and a line that is low there is bridged inverted, so the operating
# point sees the codes of the reset state. A uniform start (every line high) gave an operating
# point with no current in the arrays, which took 50 ns to recover. The ports stay within the
# 32 bits that ngspice's Icarus interface passes for one port.
LOGIC_WRAPPER = """`timescale 1ps/1ps
// Code lines of vmps_codes relative to their reset levels, for the function testbench.
module vmps_codes_lines (
  input  logic [4:0] phase_state,
  input  logic       backoff,
  input  logic [3:0] select,
  output logic [9:0] i_s_x,
  output logic [9:0] i_sb_x,
  output logic [9:0] q_s_x,
  output logic [9:0] q_sb_x,
  output logic [3:0] b0_x     // bi0 bi0b bq0 bq0b
);
  logic [9:0] i_s, i_sb, q_s, q_sb;
  logic bi0, bi0b, bq0, bq0b;

  vmps_codes codes (
    .phase_state(phase_state), .backoff(backoff), .select(select),
    .i_s(i_s), .i_sb(i_sb), .q_s(q_s), .q_sb(q_sb),
    .bi0(bi0), .bi0b(bi0b), .bq0(bq0), .bq0b(bq0b)
  );

  assign i_s_x = i_s ^ {i_s};
  assign i_sb_x = i_sb ^ {i_sb};
  assign q_s_x = q_s ^ {q_s};
  assign q_sb_x = q_sb ^ {q_sb};
  assign b0_x = {{bi0, bi0b, bq0, bq0b}} ^ {b0};
endmodule
"""


def reset_levels():
    """Code-line levels of the reset state, which the logic's outputs start from."""
    return {name: int(level) for name, level in
            bench.code_levels(*codes.read_table(name="max")[0], MID, MID, 1).items()}


def logic_wrapper():
    levels = reset_levels()
    groups = {prefix: "10'b" + "".join(str(levels[f"{prefix}{k}"]) for k in range(9, -1, -1))
              for prefix in ("i_s", "i_sb", "q_s", "q_sb")}
    groups["b0"] = "4'b" + "".join(str(levels[name]) for name in ("bi0", "bi0b", "bq0", "bq0b"))
    return LOGIC_WRAPPER.format(**groups)


def logic_outputs():
    """Code lines in the order of the wrapper's output bits, most significant bit first."""
    names = [f"{prefix}{k}" for prefix in ("i_s", "i_sb", "q_s", "q_sb") for k in range(9, -1, -1)]
    return names + ["bi0", "bi0b", "bq0", "bq0b"]


def select_of(pair_codes):
    try:
        return SELECT[tuple(pair_codes)]
    except KeyError:
        raise ValueError(f"codes {pair_codes} have no select value in vmps_codes") from None


@dataclass(frozen=True)
class Pair:
    """Two held levels compared in both orders, each with its own codes and trims."""
    name: str
    first: tuple          # (code_i, code_q)
    second: tuple
    trims: dict           # {"rs1": code, "rc": code}, and "cp" where the coarse code is known
    first_larger: bool


class Inputs:
    """Steps of the logic's inputs (phase_state, backoff, select) for ngspice's d_source."""

    def __init__(self):
        self.rows = [(0.0, 0, 0, SELECT_TABLE)]

    def set(self, time, state=None, backoff=None, select=None):
        _, *now = self.rows[-1]
        new = [now[0] if state is None else state, now[1] if backoff is None else backoff,
               now[2] if select is None else select]
        if new == now:
            return
        if time == 0 and len(self.rows) == 1:
            self.rows = [(0.0, *new)]
            return
        if time <= self.rows[-1][0]:
            raise ValueError("steps out of order")
        self.rows.append((time, *new))

    def text(self):
        rows = ["* phase_state[4:0] backoff select[3:0]"]
        for time, state, backoff, select in self.rows:
            bits = [(state >> k) & 1 for k in range(4, -1, -1)] + [backoff]
            bits += [(select >> k) & 1 for k in range(3, -1, -1)]
            rows.append(f"{time:.6e} " + " ".join(f"{bit}s" for bit in bits))
        return "\n".join(rows) + "\n"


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
    """Stimulus text, logic input steps, schedule rows and stop time for the states, then the pairs."""
    if not pairs:
        raise ValueError("no decision pairs")
    names = [name for name in bench.control_lines() if not name.startswith(CODE_PREFIXES)]
    lines = {name: Line(0) for name in names}
    inputs = Inputs()
    schedule = []

    def apply(time, setting, state=None, select=SELECT_TABLE):
        inputs.set(time, state=state, select=select)
        for k in range(4):
            lines[f"rs1_t{k}"].set(time, (setting["rs1"] >> k) & 1)
            lines[f"rc_t{k}"].set(time, (setting["rc"] >> k) & 1)
        for k in range(2):
            lines[f"cp_t{k}"].set(time, (setting.get("cp", bench.COARSE_RESET) >> k) & 1)

    table = codes.read_table(name="max")
    apply(0.0, trims, state=0)
    for state in range(len(table)):
        begin = START + state * STATE
        if state:
            apply(begin, trims, state=state)
        schedule.append(("state", state, begin + SETTLE, begin + STATE, ""))
    time = START + len(table) * STATE
    schedule.append(("power", 0, START, time, ""))

    lines["det_en"].set(time, 1)
    time += DETECTOR_WAKE

    def compare(time, kind, name, first, second, setting, expect):
        for hold, code in (("hold_a", first), ("hold_b", second)):
            # reset overlaps the start of the hold, so the level is approached from
            # the reset level with the hold capacitor cleared too
            apply(time, setting, select=select_of(code))
            lines["det_reset"].set(time, 1)
            lines[hold].set(time, 1)
            lines["det_reset"].set(time + RESET, 0)
            lines[hold].set(time + HOLD, 0)
            time += LOGIC.hold_period
        lines["cmp_clk"].set(time, 1)
        # the output is read just before the edge and before the clock falls, so every
        # decision must show a transition
        schedule.append((kind, name, time - BEFORE, time + COMPARE - BEFORE, "1" if expect else "0"))
        lines["cmp_clk"].set(time + COMPARE, 0)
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

    delay = f"{LOGIC_DELAY * 1e12:.0f}p"
    text = ["* LOGIC",
            "* vmps_codes runs in Icarus, its inputs stepped by a digital source.",
            f"Alogic_inputs [{' '.join(LOGIC_INPUTS)}] logic_inputs",
            f'.model logic_inputs d_source(input_file="{LOGIC_VECTORS}")',
            f"Alogic [{' '.join(LOGIC_INPUTS)}] [{' '.join(f'{n}_d' for n in logic_outputs())}] logic",
            f'.model logic d_cosim(simulation="ivlng" sim_args=["{LOGIC_VVP}"] delay={delay})']

    # a kit inverter takes the inverted line, which is the wrapper's output for a line high
    # after reset and its complement for a line low after reset
    levels = reset_levels()
    for instance, model, high, low, reset in (("Abridge", "logic_bridge", vdd_symbol, "0", 1),
                                              ("Abridge_inverting", "logic_bridge_inverting", "0",
                                               vdd_symbol, 0)):
        bridged = [name for name in logic_outputs() if levels[name] == reset]
        if bridged:
            text.append(f"{instance} [{' '.join(f'{n}_d' for n in bridged)}] "
                        f"[{' '.join(f'{n}_src' for n in bridged)}] {model}")
        text.append(f".model {model} dac_bridge(out_low={{{low}}} out_high={{{high}}} "
                    f"out_undef={{{vdd_symbol}/2}} t_rise={delay} t_fall={delay})")
    text += ["", "* DRIVERS",
             "* Every control line is driven by a kit inverter on vdd_logic from its inverted level."]
    for name in bench.control_lines():
        if name in lines:
            text.append(f"V_{name} {name}_src 0 PWL({lines[name].pwl('{' + vdd_symbol + '}', invert=True)})")
        text.append(f"Xdrv_{name} {name}_src 0 0 vdd_logic vdd_logic {name} sky130_fd_sc_hd__inv_2")
    return "\n".join(text) + "\n", inputs.text(), schedule, time


def write_logic(workdir, vectors, codes_rtl=CODES_RTL):
    """Input steps, wrapper and compiled Icarus image of the logic, in the run folder."""
    workdir = Path(workdir)
    (workdir / LOGIC_VECTORS).write_text(vectors)
    (workdir / LOGIC_TOP).write_text(logic_wrapper())
    result = subprocess.run(["iverilog", "-g2012", "-o", LOGIC_VVP, LOGIC_TOP, str(codes_rtl)],
                            cwd=workdir, capture_output=True, text=True)
    if result.returncode:
        raise RuntimeError(f"iverilog failed on {codes_rtl}: {result.stderr.strip()}")
    return workdir / LOGIC_VVP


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
