"""Parameters of the real-number model from block simulations, and the calibration run in Icarus."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from vmps import bench, codes, measure, timing
from vmps.codes import PathCode
from vmps.measure import MeasureError
from vmps.trim import SPICEINIT, Shifter

ROOT = bench.ROOT
sys.path.insert(0, str(ROOT / "benches" / "blocks"))

import cmp_decision                                         # noqa: E402
import det_slope                                            # noqa: E402

TONE_V = 0.2828             # open-circuit differential amplitude of -10 dBm from 50 ohm a side
MID_CODE = 8
CORNER_CODES = ((0, 0), (0, 15), (15, 0), (15, 15))
SEGMENTS = 10
FULL = PathCode(1, 1, 31)
FULL_HALF = PathCode(1, 0, 31)

NS = 1e-9
# The deck's holds open, reset and close as the logic's do, taken from its RTL.
LOGIC = timing.calibration_timing()
CLOCK = LOGIC.clock
WAKE = 4 * CLOCK
HOLD = LOGIC.hold
RESET = LOGIC.reset
TRACK = LOGIC.track
DROOP = 2 * CLOCK
MAX_STEP = 20e-12            # 20 points a cycle of the tone
# Held-level points as fractions of the I-only drive at mid trims. Both holds take the same
# points, interleaved as the logic alternates them, so that an interpolation error is the
# same on both and cancels in the swapped-order decisions.
FRACTIONS = (0.0, 0.7, 0.9, 1.1, 1.3)
HOLDS = tuple((side, fraction) for fraction in FRACTIONS for side in ("a", "b"))
TAU_HOLD = ("a", 0.9)

CMP_DECK = ROOT / "benches" / "blocks" / "cmp_offset.sp"
# Held differences of the resolution ladder, each in both signs at each held level
RESOLVE_LADDER = (0.05e-3, 0.1e-3, 0.2e-3, 0.5e-3, 1e-3, 2e-3, 5e-3)
RESOLVE_LEVELS = 3
NO_DECISION = 1.0           # a level where no rung decides: no difference the search meets decides

SOURCES = [ROOT / "model" / "vmps_model.sv", ROOT / "rtl" / "vmps_codes.sv",
           ROOT / "rtl" / "vmps_cal.sv", ROOT / "rtl" / "vmps_ctrl.sv",
           ROOT / "benches" / "model" / "tb_cal.sv"]
NOISE_SEED = 1              # comparator noise seed where signoff sets none


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class Segments:
    """A path code given by its segment lines, for one segment crossed alone."""
    straight: tuple
    b0: int = 1

    def segments(self):
        return list(self.straight), [1 - bit for bit in self.straight]


def crossed(k):
    return Segments(tuple(0 if n == k else 1 for n in range(SEGMENTS)))


# SHIFTER SESSION

NODES = {"i": ("xdut.i_p", "xdut.i_n"), "q": ("xdut.q_p", "xdut.q_n"),
         "sum": ("xdut.out_p", "xdut.out_n"), "out": ("rfout_p", "rfout_n")}


def source_transfers(shifter, code_i, code_q, trims):
    """Transfers from the source's open-circuit voltage to the QAF, summed and output nodes."""
    shifter.set_codes(code_i, code_q, trims)
    shifter.runs += 1
    script = [f"ac lin 1 {bench.FREQUENCY:g} {bench.FREQUENCY:g}", "let source = v(sp) - v(sn)"]
    names = []
    for name, (plus, minus) in NODES.items():
        script += [f"let h_{name} = (v({plus}) - v({minus})) / source",
                   f"let re_{name} = real(h_{name})", f"let im_{name} = imag(h_{name})",
                   f"echo re_{name} $&re_{name}", f"echo im_{name} $&im_{name}"]
        names += [f"re_{name}", f"im_{name}"]
    script.append("destroy all")
    found = shifter.session.values("\n".join(script), names)
    result = {}
    for name in NODES:
        value = complex(found[f"re_{name}"][0], found[f"im_{name}"][0])
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise ModelError(f"transfer to {name} is not finite")
        result[name] = value
    return result


def pair(path, code, sign=1):
    other = PathCode(sign, 0, 16)
    return (code, other) if path == "i" else (other, code)


def path_alone(shifter, path, code, trims):
    """One path's transfers with the other at +0.5 and -0.5 on the same units."""
    runs = [source_transfers(shifter, *pair(path, code, sign), trims) for sign in (1, -1)]
    return {name: (runs[0][name] + runs[1][name]) / 2 for name in NODES}


def session_parameters(shifter):
    """QAF trim tables, segment weights, b0 ratios and buffer ratio of this sample."""
    mid = {"rs1": MID_CODE, "rc": MID_CODE}
    records = {"qaf_rs1": [], "qaf_rc": [], "qaf_corner": []}

    # QAF TRIM TABLES
    at_mid = source_transfers(shifter, *codes.I_ONLY, mid)
    for trim in ("rs1", "rc"):
        for code in range(16):
            found = at_mid if code == MID_CODE else \
                source_transfers(shifter, *codes.I_ONLY, dict(mid, **{trim: code}))
            records[f"qaf_{trim}"].append((code, found["i"], found["q"]))
    for rs1, rc in CORNER_CODES:
        found = source_transfers(shifter, *codes.I_ONLY, {"rs1": rs1, "rc": rc})
        records["qaf_corner"].append((rs1, rc, found["i"], found["q"]))

    # COARSE RANGE
    # Each coarse code's I and Q nodes over those of the reset code, at mid trims. The trim
    # tables above are taken at the reset code, and the model adds a code's ratio to them.
    records["qaf_cp"] = []
    for coarse in range(4):               # two coarse bits
        found = at_mid if coarse == bench.COARSE_RESET else \
            source_transfers(shifter, *codes.I_ONLY, dict(mid, cp=coarse))
        records["qaf_cp"].append((coarse, found["i"] / at_mid["i"], found["q"] / at_mid["q"]))

    # SEGMENTS, B0 AND BUFFER
    # A segment's weight is half the change when it alone is crossed. The other path stays
    # at +0.5 in both runs, so its share drops out of the difference.
    for path in ("i", "q"):
        plus, minus = (source_transfers(shifter, *pair(path, FULL, sign), mid) for sign in (1, -1))
        full = {name: (plus[name] + minus[name]) / 2 for name in NODES}
        weights = []
        for k in range(SEGMENTS):
            single = source_transfers(shifter, *pair(path, crossed(k)), mid)
            weights.append((k, (plus["sum"] - single["sum"]) / 2))
        records[f"seg_{path}"] = weights
        half = path_alone(shifter, path, FULL_HALF, mid)
        records[f"b0_{path}"] = half["sum"] / full["sum"]
        if path == "i":
            records["buf"] = full["out"] / full["sum"]

    # DETECTOR DRIVE
    drive = abs(at_mid["sum"]) * TONE_V / 2
    values = shifter.session.values("op\necho dc_out $&v(xdut.out_p)", ["dc_out"])
    return records, drive, values["dc_out"][0]


# DETECTOR DECK

def detector_schedule(drive, vdd):
    """Holds of two clocks with reset in the first half clock, each at one drive point."""
    level, hold_a, hold_b, reset, enable, clock = (det_slope.Line() for _ in range(6))
    enable.set(0.0, vdd)
    lines = {"a": hold_a, "b": hold_b}
    windows = []
    time = WAKE
    for side, fraction in HOLDS:
        level.set(time - 1 * NS, drive * fraction)
        reset.set(time, vdd)
        lines[side].set(time, vdd)
        reset.set(time + RESET, 0)
        lines[side].set(time + HOLD, 0)
        windows.append((side, fraction, time, time + HOLD))
        time += LOGIC.hold_period
    stop = time + DROOP
    texts = {"level": level, "hold_a": hold_a, "hold_b": hold_b, "reset": reset,
             "en": enable, "clock": clock}
    return {k: v.text() for k, v in texts.items()}, windows, stop


def settle_tau(times, values, start, stop):
    """Time for the cycle mean to cover all but 1/e of its change to the level at stop.

    Times are taken between the middles of the cycles, the first of which starts at start.
    At ss_cold the approach is slower than one exponential and has not ended by stop,
    which a fit of three points reads as a time constant several times too long.
    """
    first = det_slope.cycle_mean(times, values, start + det_slope.PERIOD)
    final = det_slope.cycle_mean(times, values, stop)
    change = abs(first - final)
    if change < 1e-4:
        raise MeasureError("the held level does not move after reset")
    step = det_slope.PERIOD / 4
    points = int((stop - start - det_slope.PERIOD) / step)
    for n in range(points + 1):
        probe = start + det_slope.PERIOD + n * step
        if abs(det_slope.cycle_mean(times, values, probe) - final) <= change / math.e:
            return probe - det_slope.PERIOD - start
    raise MeasureError("the held level does not settle within its hold")


def final_level(held, reset, tau, tracking):
    """Level that a held level approaches, from where it stands after tracking for a time.

    The model starts each hold at the reset level and approaches the table's level with
    the time constant, so the table holds the final level and the model ends where the
    transistors do.
    """
    remaining = math.exp(-tracking / tau)
    if remaining > 0.5:
        raise MeasureError(f"the held level covers only {1 - remaining:.2f} of its step in a hold")
    return (held - reset * remaining) / (1 - remaining)


def detector_parameters(env, drive, dc_out):
    workdir = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    lines, windows, stop = detector_schedule(drive, vdd)
    transient = (f"save v(va) v(vb)\ntran 5p {stop * 1e9 + 2:.1f}n 0 {MAX_STEP * 1e12:g}p\n"
                 "wrdata det_levels.txt v(va) v(vb)\n")
    deck = workdir / "det_levels.sp"
    deck.write_text(det_slope.DECK.format(
        header=env["SIGNOFF_HEADER"], cells=det_slope.STANDARD_CELLS, netlist=env["SIGNOFF_NETLIST"],
        vdd=vdd, dc=f"{dc_out:.4f}", frequency=f"{bench.FREQUENCY:g}", transient=transient, **lines))
    run_deck(deck, workdir / "det_levels.log")

    times, (va, vb) = measure.read_wrdata(workdir / "det_levels.txt", 2)
    waves = {"a": va, "b": vb}
    held = {"a": [], "b": []}
    for side, fraction, start, end in windows:
        held[side].append((drive * fraction, det_slope.cycle_mean(times, waves[side], end)))
        if (side, fraction) == TAU_HOLD:
            reset_level = det_slope.cycle_mean(times, waves[side], start + RESET)
            tau = settle_tau(times, waves[side], start + RESET, end)
    levels = {side: [(amplitude, final_level(level, reset_level, tau, TRACK))
                     for amplitude, level in points] for side, points in held.items()}
    end = windows[-1][3]
    droops = [(det_slope.cycle_mean(times, wave, stop) - det_slope.cycle_mean(times, wave, end + 2 * NS))
              / (stop - end - 2 * NS) for wave in (va, vb)]
    return {"det_a": levels["a"], "det_b": levels["b"], "det_held_a": held["a"], "det_held_b": held["b"],
            "det_reset": reset_level, "det_tau": tau, "det_droop": sum(droops) / 2}


# COMPARATOR DECK

def comparator_noise(env, common):
    """Input noise estimate of the comparator from .noise at one input common mode.

    The estimate comes from the deck's replica of the input pair, which draws its own
    mismatch. A threshold shift of a few millivolts on some 0.3 V of overdrive moves its
    gm, and so the noise, by about one percent."""
    workdir = Path(env["SIGNOFF_DIR"])
    tag = f"{round(common * 100):03d}"
    text = CMP_DECK.read_text().replace("{vdd}", env["SIGNOFF_VDD"])
    title, rest = text.split("\n", 1)
    loops = re.findall(r"^foreach tag \d+$", rest, re.M)
    if len(loops) != 1:
        raise ModelError(f"{CMP_DECK}: no single common-mode loop to set")
    rest = rest.replace(loops[0], f"foreach tag {tag}")
    deck = workdir / "cmp_noise.sp"
    deck.write_text(f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n{rest}")
    found = measure_lines(run_deck(deck, workdir / "cmp_noise.log"))
    try:
        noise_mv = found[f"noise_estimate_mv_rms_cm{tag}"]
    except KeyError as error:
        raise ModelError(f"the comparator deck printed no {error.args[0]}") from None
    if not noise_mv > 0:
        raise ModelError(f"the comparator's noise estimate {noise_mv} mV is not positive")
    return noise_mv * 1e-3


def resolution(decisions):
    """Trip point, half-width of the band without a decision about it, and the slowest
    decision, from one held level's compares, each placed at the difference held as
    cmp_clk rises. A decision counts where the flag rose before cmp_clk fell, whichever way
    it went; a trip point past the held differences is taken at the outermost one. None
    where nothing decides."""
    points = sorted(((found.held, found) for found in decisions), key=lambda item: item[0])
    decided = [(difference, found) for difference, found in points
               if found.valid and found.decision < CLOCK]
    if not decided:
        return None
    lows = [difference for difference, found in decided if not found.out]
    highs = [difference for difference, found in decided if found.out]
    if lows and highs:
        trip = (max(lows) + min(highs)) / 2 if max(lows) < min(highs) else \
            sorted(lows + highs)[len(lows + highs) // 2]
    else:
        trip = points[-1][0] if lows else points[0][0]
    undecided = [abs(difference - trip) for difference, found in points
                 if not (found.valid and found.decision < CLOCK)]
    return trip, max(undecided, default=0.0), max(found.decision for _, found in decided)


def ladder(levels):
    """Held levels of the ladder over the range of levels, and its (level, difference)
    pairs, led by one that leaves out low."""
    low, high = min(levels), max(levels)
    points = [low + (high - low) * k / (RESOLVE_LEVELS - 1) for k in range(RESOLVE_LEVELS)]
    pairs = [(points[0], -cmp_decision.PRIME)]
    for level in points:
        for rung in RESOLVE_LADDER:
            pairs += [(level, rung), (level, -rung)]
    return points, pairs


def hold_amplitudes(pairs, tables):
    """Tone amplitudes (hold A, hold B) that give each pair's held levels, from each hold's
    own table of the detector's deck."""
    targets = [(level - difference / 2, level + difference / 2) for level, difference in pairs]
    return cmp_decision.hold_amplitudes(targets, tables)


def comparator_parameters(env, levels, tables, dc_out):
    """The comparator on the detector's floating holds, each set by the tone through the
    detector's own chain, with the logic's clock phases: trip point and resolution over the
    held levels, and its noise estimate."""
    workdir = Path(env["SIGNOFF_DIR"])
    points, pairs = ladder(levels)
    try:
        tone = cmp_decision.Tone(hold_amplitudes(pairs, tables), dc_out)
        found = cmp_decision.compares(env, pairs, name="cmp_resolve", tone=tone)
    except MeasureError as error:
        raise ModelError(f"comparator ladder: {error}") from None
    (workdir / "cmp_resolve_held.txt").write_text(
        "# level_v common_v asked_mv held_mv out valid decision_ns\n" + "".join(
            f"{d.level:.4f} {d.common:.4f} {d.difference * 1e3:.3f} {d.held * 1e3:.4f} {int(d.out)} "
            f"{int(d.valid)} {d.decision * 1e9:.3f}\n" for d in found))

    found = found[1:]
    width = 2 * len(RESOLVE_LADDER)
    table, trips = [], []
    # Each level is the mean that its holds reached as cmp_clk rose, not the one asked,
    # because the amplitudes come from a table read in the detector's own deck.
    means = []
    for index in range(len(points)):
        rows = found[index * width:(index + 1) * width]
        level = sum(d.common for d in rows) / len(rows)
        means.append(level)
        resolved = resolution(rows)
        if resolved is None:
            table.append((level, NO_DECISION, CLOCK))
            continue
        trip, difference, decision = resolved
        trips.append(trip)
        table.append((level, difference, decision))
    if not trips:
        raise ModelError(f"the comparator decides at no held level from {means[0]:.3f} to {means[-1]:.3f} V")
    middle = means[len(means) // 2]
    decided = [decision for level, difference, decision in table if difference < NO_DECISION]
    return {"cmp_trip": sum(trips) / len(trips), "cmp_noise": comparator_noise(env, middle),
            "cmp_common": middle, "cmp_decision": max(decided), "cmp_resolve": table}


def run_deck(deck, log):
    (deck.parent / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    failed = [line for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
    if result.returncode or failed:
        raise ModelError(f"{deck.name}: {failed[0] if failed else 'exit ' + str(result.returncode)}")
    return output


def measure_lines(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


# MISMATCH DRAW
# ngspice draws each device's mismatch in the order the deck expands it, so a deck gives these
# cells the shifter session's draw only where they are its first PDK instances, in this order,
# as they are in the top level.
DRAWN = ("Xdet", "Xcmp", "Xbias", "Xbuf")
DRAWN_PRINT = re.compile(r"^@(m\.\S+)\[delvto\]\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def cell_transistors(netlist):
    """Transistors of each subcircuit: cell -> [(instance, model)]."""
    found, cell = {}, None
    for line in netlist.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            cell = fields[1]
            found[cell] = []
        elif fields[0].lower() == ".ends":
            cell = None
        elif cell and fields[0][0] in "xX":
            model = next((f for f in fields if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", f)), None)
            if model:
                found[cell].append((fields[0], model))
    return found


def drawn_instances(deck_text):
    """The drawn cells that a deck places, as {instance: cell}, in the deck's order."""
    found = {}
    for line in deck_text.splitlines():
        fields = line.split()
        if fields and fields[0] in DRAWN:
            found[fields[0]] = next(f for f in reversed(fields) if "=" not in f)
    return found


def delvto_prints(instances, transistors, prefix=""):
    lines = []
    for instance, cell in instances.items():
        for device, model in transistors[cell]:
            lines.append(f"print @m.{prefix}{instance}.{device}.m{model}[delvto]".lower())
    return lines


def deck_draws(deck, prints):
    """Each transistor's threshold shift as the deck draws it, from a parse of the deck alone."""
    text = re.sub(r"^\.control.*?^\.endc\s*$", "", deck.read_text(), flags=re.S | re.M)
    text = re.sub(r"^\.end\s*$", "", text, flags=re.M)
    probe = deck.with_name(deck.stem + "_draws.sp")
    probe.write_text(text + "\n.control\n" + "\n".join(prints) + "\n.endc\n.end\n")
    (deck.parent / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", probe.name], cwd=deck.parent, capture_output=True, text=True)
    output = result.stdout + result.stderr
    probe.with_suffix(".log").write_text(output)
    draws = {name.split(".", 1)[1]: float(value) for name, value in DRAWN_PRINT.findall(output)}
    if len(draws) != len(prints):
        raise ModelError(f"{probe.name}: {len(draws)} of {len(prints)} threshold shifts printed")
    return draws


def check_draws(session_deck, decks, netlist):
    """Every drawn transistor of each deck has the shifter session's threshold shift."""
    transistors = cell_transistors(netlist)
    reference = {}
    for deck in decks:
        instances = drawn_instances(deck.read_text())
        order = list(instances)
        if order != list(DRAWN[:len(order)]):
            raise ModelError(f"{deck.name}: drawn cells in the order {order}, not {list(DRAWN)}")
        wanted = [k for k in instances if k not in reference]
        if wanted:
            shifted = deck_draws(session_deck, delvto_prints(
                {k: instances[k] for k in wanted}, transistors, prefix="xdut."))
            for k in wanted:
                reference[k] = {name.split(".", 1)[1]: value for name, value in shifted.items()
                                if name.startswith(f"xdut.{k.lower()}.")}
                if not reference[k]:
                    raise ModelError(f"{session_deck.name}: no transistor of {k} to compare")
        own = deck_draws(deck, delvto_prints(instances, transistors))
        for instance in instances:
            for name, value in reference[instance].items():
                if own.get(name) != value:
                    raise ModelError(f"{deck.name}: {name} draws a threshold shift of {own.get(name)}"
                                     f" V, the shifter session {value} V")
    return reference


# PARAMETER FILE

def characterise(env):
    """Every record of the model's parameter file for this corner and sample."""
    shifter = Shifter(env, name="characterise")
    try:
        records, drive, dc_out = session_parameters(shifter)
    finally:
        shifter.close()

    # The detector and comparator decks start with the drawn cells, as the top level does, so
    # their transistors take the session's mismatch, which check_draws confirms.
    records.update(detector_parameters(env, drive, dc_out))
    # the held levels of the drives that the search compares, from 0.7 of the I-only drive up
    searched = [level for amplitude, level in records["det_held_a"] + records["det_held_b"]
                if amplitude > 0.6 * drive]
    records.update(comparator_parameters(
        env, searched, {"a": records["det_held_a"], "b": records["det_held_b"]}, dc_out))
    records["drive"] = drive

    workdir = Path(env["SIGNOFF_DIR"])
    check_draws(workdir / "characterise.sp", [workdir / "det_levels.sp", workdir / "cmp_resolve.sp"],
                Path(env["SIGNOFF_NETLIST"]).read_text())
    return records


def number(value):
    return f"{value:.6e}"


def parameter_text(records):
    lines = [f"# tone {TONE_V} V open circuit, I-only drive {records['drive'] * 1e3:.2f} mV a side, "
             f"comparator at {records['cmp_common']:.2f} V common mode",
             "# det_a, det_b: final levels, from which det_reset and det_tau give the transistors'"
             f" level after {RESET * 1e9:g} ns of reset and {TRACK * 1e9:g} ns of tracking",
             "# cmp_resolve: held level, half-width of the band about the trip point where the comparator"
             " on the floating holds gives no decision within cmp_clk's high phase (from the differences"
             " held on a ladder of "
             + ", ".join(f"{rung * 1e3:g}" for rung in RESOLVE_LADDER)
             + f" mV set through the rectifier), and the decision time there; {NO_DECISION:g} V"
             " where no rung decides"]
    for trim in ("rs1", "rc"):
        for code, h_i, h_q in records[f"qaf_{trim}"]:
            lines.append(f"qaf_{trim} {code} " + " ".join(number(v) for v in (h_i.real, h_i.imag, h_q.real, h_q.imag)))
    for rs1, rc, h_i, h_q in records["qaf_corner"]:
        lines.append(f"qaf_corner {rs1} {rc} " + " ".join(number(v) for v in (h_i.real, h_i.imag, h_q.real, h_q.imag)))
    # coarse codes over the reset code; the model takes 1 for a code without a line
    for cp, h_i, h_q in records.get("qaf_cp", []):
        lines.append(f"qaf_cp {cp} " + " ".join(number(v) for v in (h_i.real, h_i.imag, h_q.real, h_q.imag)))
    for path in ("i", "q"):
        for k, weight in records[f"seg_{path}"]:
            lines.append(f"seg_{path} {k} {number(weight.real)} {number(weight.imag)}")
    for name in ("b0_i", "b0_q", "buf"):
        lines.append(f"{name} {number(records[name].real)} {number(records[name].imag)}")
    for side in ("a", "b"):
        for amplitude, level in records[f"det_{side}"]:
            lines.append(f"det_{side} {number(amplitude)} {number(level)}")
    for name in ("det_reset", "det_tau", "det_droop", "cmp_trip", "cmp_noise"):
        lines.append(f"{name} {number(records[name])}")
    for held, difference, decision in records["cmp_resolve"]:
        lines.append(f"cmp_resolve {number(held)} {number(difference)} {number(decision)}")
    return "\n".join(lines) + "\n"


# PARAMETER FILE CHECK
# The counts of each record, so that a file cut short or garbled fails before the model reads it.
RECORD_FIELDS = {"qaf_rs1": 5, "qaf_rc": 5, "qaf_corner": 6, "qaf_cp": 5, "seg_i": 3, "seg_q": 3,
                 "b0_i": 2, "b0_q": 2, "buf": 2, "det_a": 2, "det_b": 2, "det_reset": 1, "det_tau": 1,
                 "det_droop": 1, "cmp_trip": 1, "cmp_noise": 1, "cmp_resolve": 3}
RECORD_COUNTS = {"qaf_rs1": 16, "qaf_rc": 16, "qaf_corner": 4, "seg_i": 10, "seg_q": 10, "b0_i": 1,
                 "b0_q": 1, "buf": 1, "det_reset": 1, "det_tau": 1, "det_droop": 1, "cmp_trip": 1,
                 "cmp_noise": 1}


def read_parameters(text):
    """Records of a parameter file by name, each a list of field lists."""
    found = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, *fields = line.split()
        if name not in RECORD_FIELDS:
            raise ModelError(f"line {line_number}: unknown record {name!r}")
        if len(fields) != RECORD_FIELDS[name]:
            raise ModelError(f"line {line_number}: {name} takes {RECORD_FIELDS[name]} fields, got {len(fields)}")
        try:
            values = [float(v) for v in fields]
        except ValueError:
            raise ModelError(f"line {line_number}: cannot read {line!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise ModelError(f"line {line_number}: value not finite in {line!r}")
        found.setdefault(name, []).append(values)
    for name, count in RECORD_COUNTS.items():
        if len(found.get(name, [])) != count:
            raise ModelError(f"{name}: expected {count} lines, got {len(found.get(name, []))}")
    for side in ("det_a", "det_b"):
        points = found.get(side, [])
        amplitudes = [amplitude for amplitude, _ in points]
        if len(points) < 2 or amplitudes[0] != 0 or any(b <= a for a, b in zip(amplitudes, amplitudes[1:])):
            raise ModelError(f"{side}: needs two points or more, ascending from 0")
    for trim in ("qaf_rs1", "qaf_rc"):
        if [int(values[0]) for values in found[trim]] != list(range(16)):
            raise ModelError(f"{trim}: codes are not 0..15 in order")
    coarse = [values[0] for values in found.get("qaf_cp", [])]
    if any(code not in (0, 1, 2, 3) for code in coarse) or len(set(coarse)) != len(coarse):
        raise ModelError("qaf_cp: codes must be 0..3, each once")
    resolve = found.get("cmp_resolve", [])
    levels = [held for held, _, _ in resolve]
    if not resolve or any(b <= a for a, b in zip(levels, levels[1:])):
        raise ModelError("cmp_resolve: needs one level or more, ascending")
    if any(difference < 0 or decision <= 0 for _, difference, decision in resolve):
        raise ModelError("cmp_resolve: a difference of 0 or more and a positive time")
    return found


def write_parameters(records, path):
    text = parameter_text(records)
    read_parameters(text)
    Path(path).write_text(text)
    return text


# CALIBRATION IN ICARUS

@dataclass
class Calibration:
    clocks: int = None
    done: int = None
    error: int = None
    trims: dict = field(default_factory=dict)
    iq: dict = field(default_factory=dict)
    states: dict = field(default_factory=lambda: {"max": {}, "backoff": {}})
    decisions: list = field(default_factory=list)
    traces: list = field(default_factory=list)
    coarse: int = None
    coarse_traces: list = field(default_factory=list)
    undecided: list = field(default_factory=list)


SCALARS = {"cal_clocks": "clocks", "cal_done": "done", "cal_error": "error",
           "trim_rs1_code": "rs1", "trim_rc_code": "rc"}
STEPS = ("tone", "coarse", "rs1", "rc", "rs1_limit", "rc_limit")


def parse_calibration(text):
    """The testbench's printed lines. A known line that does not parse fails, as does a missing one."""
    result = Calibration()
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        head = fields[0]
        try:
            if head == "cal_timeout":
                raise ModelError("the calibration did not end within its clock limit")
            if head in SCALARS:
                if len(fields) != 3 or fields[1] != "=":
                    raise ValueError
                value = int(fields[2])
                if head.startswith("trim_"):
                    if not 0 <= value <= 15:
                        raise ValueError
                    result.trims[SCALARS[head]] = value
                else:
                    if head != "cal_clocks" and value not in (0, 1):
                        raise ValueError
                    setattr(result, SCALARS[head], value)
            elif head == "trim_cp_code":
                if len(fields) != 3 or fields[1] != "=" or int(fields[2]) not in range(4):
                    raise ValueError
                result.coarse = int(fields[2])
                result.trims["cp"] = result.coarse
            elif head == "trace":
                if len(fields) != 4:
                    raise ValueError
                result.traces.append(tuple(int(v) for v in fields[1:]))
            elif head == "coarse":
                if len(fields) != 3 or int(fields[2]) not in range(4):
                    raise ValueError
                result.coarse_traces.append((int(fields[1]), int(fields[2])))
            elif head == "decision":
                if len(fields) != 5 or fields[2] not in STEPS:
                    raise ValueError
                result.decisions.append((int(fields[1]), fields[2], int(fields[3]), int(fields[4])))
            elif head == "undecided":
                if len(fields) != 3 or fields[2] not in STEPS:
                    raise ValueError
                result.undecided.append((int(fields[1]), fields[2]))
            elif head == "iq":
                if len(fields) != 4 or fields[1] not in ("i", "q"):
                    raise ValueError
                result.iq[fields[1]] = finite(fields[2], fields[3])
            elif head == "state":
                if len(fields) != 5 or fields[1] not in ("max", "backoff"):
                    raise ValueError
                state = int(fields[2])
                if not 0 <= state < codes.STATES or state in result.states[fields[1]]:
                    raise ValueError
                result.states[fields[1]][state] = finite(fields[3], fields[4])
        except ValueError:
            raise ModelError(f"line {line_number}: cannot read {line.strip()!r}") from None
    missing = [name for name, attribute in SCALARS.items()
               if (result.trims.get(attribute) if name.startswith("trim_") else getattr(result, attribute)) is None]
    missing += ["trim_cp_code"] if result.coarse is None else []
    missing += [f"iq {path}" for path in ("i", "q") if path not in result.iq]
    for table, found in result.states.items():
        if sorted(found) != list(range(codes.STATES)):
            missing.append(f"state {table} 0..{codes.STATES - 1}")
    if missing:
        raise ModelError(f"the testbench printed no {', '.join(missing)}")
    return result


def finite(real, imag):
    value = complex(float(real), float(imag))
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise ValueError
    return value


def check_sources():
    missing = [str(path.relative_to(ROOT)) for path in SOURCES if not path.is_file()]
    if missing:
        raise ModelError(f"missing source: {', '.join(missing)}")


def run_calibration(workdir, params, seed):
    workdir = Path(workdir)
    check_sources()
    image = workdir / "cal.vvp"
    steps = [["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in SOURCES],
             ["vvp", "-n", str(image), f"+params={params}", f"+seed={seed}"]]
    outputs = []
    for step in steps:
        # the testbench bounds its own run by a count of clocks
        try:
            result = subprocess.run(step, cwd=workdir, capture_output=True, text=True)
        except FileNotFoundError:
            raise ModelError(f"{step[0]} is not installed") from None
        outputs.append(result.stdout + result.stderr)
        (workdir / f"{step[0]}.log").write_text(outputs[-1])
        if result.returncode:
            last = (outputs[-1].strip().splitlines() or ["no output"])[-1]
            raise ModelError(f"{step[0]} exited with {result.returncode}: {last}")
    return parse_calibration(outputs[-1])


def noise_seed():
    return int(os.environ.get("SIGNOFF_SEED") or NOISE_SEED)


def calibrate(env, seed=None):
    """Characterise this sample, write the parameters and run the calibration on the model.

    The shifter's session is closed before the block decks run, so one bench never has two
    ngspice processes. A later session on the same netlist and seed draws the same sample.
    """
    seed = noise_seed() if seed is None else seed
    workdir = Path(env["SIGNOFF_DIR"])
    check_sources()
    records = characterise(env)
    params = workdir / "vmps_model.params"
    write_parameters(records, params)
    return run_calibration(workdir, params, seed), records


class CalibrationFailed(ModelError):
    pass


def converged_calibration(env, seed=None):
    """The model's calibration of this corner and sample, for benches that take its trims.
    A part whose calibration ends without cal_done is rejected, so it gives no figure."""
    result, records = calibrate(env, seed)
    if result.done != 1 or result.error != 0:
        raise CalibrationFailed(
            f"the calibration ended without cal_done (cal_done {result.done}, cal_error "
            f"{result.error}, RS1 {result.trims['rs1']}, RC {result.trims['rc']}, coarse {result.coarse})")
    return result, records


def agreement_deg(model_states, transistor_states):
    """RMS of the wrapped phase difference between two sets of 32 states, less its mean."""
    model_values = measure.check_transfers(model_states)
    transistor_values = measure.check_transfers(transistor_states)
    differences = [math.degrees(math.atan2((m / t).imag, (m / t).real))
                   for m, t in zip(model_values, transistor_values)]
    # unwrap about the first difference so a mean near 180 deg cannot split
    reference = differences[0]
    differences = [reference + measure.wrap_deg(d - reference) for d in differences]
    mean = sum(differences) / len(differences)
    return math.sqrt(sum((d - mean) ** 2 for d in differences) / len(differences))
