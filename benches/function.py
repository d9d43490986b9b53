#!/usr/bin/env python3
"""Trims from the model's calibration, then the transient of 32 states and swapped detector decisions."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import function_post                                          # noqa: E402
from vmps import bench, codes, measure, model, stimulus       # noqa: E402
from vmps.measure import MeasureError                         # noqa: E402
from vmps.spice import SpiceError                             # noqa: E402
from vmps.trim import EQUAL, EQUAL_NEG, GAIN_TRIM, PHASE_TRIM, Shifter  # noqa: E402

GAIN_STEP_DB = 0.3
PHASE_STEP_DEG = 1.5
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SEARCH_SPAN = 2           # trim codes tried on either side of the found one

DECK = """* function: 32 phase states and swapped detector decisions, transient on transistors
.include {header}
.include {cells}
.include {netlist}
.include {top}
.include {stimulus}

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vref vdd_ref 0 {vdd}
Iref vdd_ref iref 20u

* SOURCE, -10 DBM AVAILABLE FROM 50 OHM A SIDE, 0 V DC
Vsp sp 0 dc 0 sin(0 0.1414 2.45g 0 0 0)
Vsn sn 0 dc 0 sin(0 0.1414 2.45g 0 0 180)
Rsp sp rfin_p 50
Rsn sn rfin_n 50

* LOADS
Rlp vdd rfout_p 50
Rln vdd rfout_n 50
Xcmp_load cmp_out 0 0 vdd_logic vdd_logic cmp_q sky130_fd_sc_hd__buf_2
Xvalid_load cmp_valid 0 0 vdd_logic vdd_logic valid_q sky130_fd_sc_hd__buf_2

{dut}

.save v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(cmp_out) v(cmp_valid) v(vdd) i(vdd) v(xdut.i_p) v(xdut.q_p)
+ v(xdut.out_p) v(xdut.out_n) v(xdut.xi_p) v(xdut.xi_n) v(xdut.xq_p) v(xdut.xq_n)
+ @m.xdut.xbias.xst.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
* The logic's XSPICE devices lower trtol from 7 to 1 for the whole circuit, which made the
* transient about 40% longer at tt; the 20 ps step limit bounds the step anyway.
set xtrtol=7
option klu

tran 5p {stop_ns:.1f}n 0 20p

* SATURATION VOLTAGE OF A CONDUCTING UNIT, END OF STATE 0
* The extracted array renumbers its devices, so the steering replica in the bias cell,
* one unit device at the unit current, stands in for the unit. It is read from the
* transient because a second analysis would restart the logic's Icarus run, which fails.
let vdsat_replica = @m.xdut.xbias.xst.msky130_fd_pr__nfet_01v8[vdsat]
meas tran vdsat find vdsat_replica at={state_end_ns:.2f}n

wrdata function.txt v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(cmp_out) v(cmp_valid) v(vdd) i(vdd)
meas tran gm_gate_i avg v(xdut.i_p) from={gate_from_ns:.1f}n to={gate_to_ns:.1f}n
meas tran gm_gate_q avg v(xdut.q_p) from={gate_from_ns:.1f}n to={gate_to_ns:.1f}n
echo "gm_gate_v = $&gm_gate_i"
echo "gm_gate_q_v = $&gm_gate_q"

* SMALLEST STEERING DRAIN-SOURCE VOLTAGE, TONE ON
let vds_min = vecmin(v(xdut.out_p) - v(xdut.xi_p))
let vds_next = vecmin(v(xdut.out_n) - v(xdut.xi_n))
if vds_next < vds_min
  let vds_min = vds_next
end
let vds_next = vecmin(v(xdut.out_n) - v(xdut.xq_p))
if vds_next < vds_min
  let vds_min = vds_next
end
let vds_next = vecmin(v(xdut.out_p) - v(xdut.xq_n))
if vds_next < vds_min
  let vds_min = vds_next
end
let steer_margin_mv = (vds_min - vdsat) * 1000
echo "steer_margin_mv = $&steer_margin_mv"
.endc
.end
"""


def iq_figures(shifter, trims):
    """I/Q gain and phase imbalance and the two pairs' level ratios at one trim setting."""
    h_i = shifter.transfer(*codes.I_ONLY, trims)
    h_q = shifter.transfer(*codes.Q_ONLY, trims)
    gain_db, phase_deg = measure.iq_imbalance(h_i, h_q)
    level_sum = abs(shifter.transfer(EQUAL, EQUAL, trims))
    level_difference = abs(shifter.transfer(EQUAL, EQUAL_NEG, trims))
    return {
        "gain_db": gain_db,
        "phase_deg": phase_deg,
        "single_db": 20 * math.log10(abs(h_i) / abs(h_q)),
        "pair_db": 20 * math.log10(level_sum / level_difference),
        "pair_deg": measure.pair_angle_deg(level_sum, level_difference),
    }


def pick(candidates, key, limit):
    """The candidate whose imbalance is largest without passing the limit, else the smallest."""
    within = [c for c in candidates if abs(c[key]) <= limit]
    if within:
        return max(within, key=lambda c: abs(c[key])), True
    return min(candidates, key=lambda c: abs(c[key])), False


def settings_near(trims, moved):
    """Trim settings within SEARCH_SPAN codes of the found ones on the moved trims; the
    coarse code and any other setting stay as found."""
    spans = [range(max(0, trims[name] - SEARCH_SPAN), min(15, trims[name] + SEARCH_SPAN) + 1)
             if name in moved else [trims[name]] for name in (GAIN_TRIM, PHASE_TRIM)]
    for gain_code in spans[0]:
        for phase_code in spans[1]:
            setting = dict(trims, **{GAIN_TRIM: gain_code, PHASE_TRIM: phase_code})
            if setting != trims:
                yield setting


def decision_pairs(shifter, trims):
    """Gain and phase pairs a few trim codes from the found ones, sized by .ac.

    The phase pair may also step the gain trim, which turns the I/Q angle too. Where the
    phase trim ends at a code limit that gives sizes on both sides of the found setting.
    """
    found = []
    for name, moved, key, ratio, limit, first, second in (
            ("gain", (GAIN_TRIM,), "gain_db", "single_db", GAIN_STEP_DB, codes.I_ONLY, codes.Q_ONLY),
            ("phase", (GAIN_TRIM, PHASE_TRIM), "pair_deg", "pair_db", PHASE_STEP_DEG,
             (EQUAL, EQUAL), (EQUAL, EQUAL_NEG))):
        candidates = []
        for setting in settings_near(trims, moved):
            candidate = iq_figures(shifter, setting)
            candidate["trims"] = setting
            candidates.append(candidate)
        chosen, within = pick(candidates, key, limit)
        pair = stimulus.Pair(name, first, second, chosen["trims"], chosen[ratio] > 0)
        found.append((pair, chosen, key, ratio, within))
    return found


def run_deck(workdir, deck):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    log = workdir / "function.log"
    log.write_text(result.stdout + result.stderr)
    # the logic's warnings (a co-simulator that found no ports, say) void the run too
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if (re.search(r"\berror\b", line, re.I) and "no error" not in line.lower())
              or re.search(r"Instance: alogic|co-simulator|Icarus shim|cannot open", line, re.I)]
    if result.returncode or failed:
        raise MeasureError(f"transient failed (exit {result.returncode}): "
                           f"{failed[0] if failed else 'see ' + str(log)}")
    return result.stdout


def echoed(text, name):
    match = re.search(rf"^{name} = (\S+)$", text, re.M)
    if not match:
        raise MeasureError(f"the transient printed no {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise MeasureError(f"{name} is garbled: {match.group(1)}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not a number")
    return value


def main():
    env = bench.signoff_env()
    workdir = Path(env["SIGNOFF_DIR"])
    try:
        trims = model.converged_calibration(env)[0].trims
        shifter = Shifter(env, name="function_ac")
        try:
            pairs = decision_pairs(shifter, trims)
        finally:
            shifter.close()
    except (model.ModelError, SpiceError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    text, vectors, schedule, stop = stimulus.build(trims, [pair for pair, *_ in pairs])
    (workdir / "function_stimulus.spice").write_text(text)
    stimulus.write_schedule(schedule, workdir / "function_schedule.csv")
    try:
        stimulus.write_logic(workdir, vectors)
    except (OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    states_end = next(row[3] for row in schedule if row[0] == "power")
    deck = workdir / "function.sp"
    deck.write_text(DECK.format(
        header=env["SIGNOFF_HEADER"], cells=STANDARD_CELLS, netlist=env["SIGNOFF_NETLIST"], top=bench.TOP,
        stimulus=workdir / "function_stimulus.spice", vdd=env["SIGNOFF_VDD"],
        dut=bench.dut_line(), stop_ns=stop * 1e9 + 2,
        gate_from_ns=states_end * 1e9 - 40, gate_to_ns=states_end * 1e9,
        state_end_ns=next(row[3] for row in schedule if row[0] == "state") * 1e9 - 0.1))

    try:
        output = run_deck(workdir, deck)
        times, data = function_post.read_waveforms(workdir / "function.txt")
        invalid = [pair.name for pair, *_, within in pairs if not within]
        function_post.figures(times, data, schedule, invalid)
        gate = echoed(output, "gm_gate_v")
        margin = echoed(output, "steer_margin_mv")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"trim_{GAIN_TRIM}_code = {trims[GAIN_TRIM]}")
    print(f"trim_{PHASE_TRIM}_code = {trims[PHASE_TRIM]}")
    for pair, chosen, key, ratio, within in pairs:
        unit = "db" if pair.name == "gain" else "deg"
        print(f"{pair.name} pair at rc code {pair.trims['rc']}, rs1 code {pair.trims['rs1']}: "
              f"I/Q {chosen['gain_db']:+.3f} dB "
              f"{chosen['phase_deg']:+.3f} deg, levels {chosen[ratio]:+.3f} dB apart "
              f"({chosen['pair_deg']:+.3f} deg as I+Q against I-Q), "
              f"first larger {pair.first_larger}")
        print(f"applied_{pair.name}_{unit} = {chosen[key]:.3f}")
        print(f"applied_{pair.name}_level_db = {chosen[ratio]:.3f}")
        if not within:
            print(f"{pair.name} pair: no trim setting within {SEARCH_SPAN} codes of the found one stays "
                  f"inside {GAIN_STEP_DB if pair.name == 'gain' else PHASE_STEP_DEG}, "
                  "so its decisions count as errors")
    print(f"gm_gate_v = {gate:.3f}")
    print(f"steer_margin_mv = {margin:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
