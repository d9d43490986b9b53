#!/usr/bin/env python3
"""Trim search and the 32 phase states of the whole shifter, small-signal."""

import cmath
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vmps import bench, codes, measure                    # noqa: E402
from vmps.codes import PathCode                            # noqa: E402
from vmps.spice import Session                             # noqa: E402

BAND = (2.2e9, 2.7e9, 11)          # 50 MHz steps, 2.45 GHz is the sixth point
CENTRE_INDEX = 5

# Which trim balances which figure, and which way a higher code moves it, from the trim
# table of the QAF bench: a higher RC code lowers the I gain, a higher RS1 code raises
# the I/Q angle.
GAIN_TRIM, GAIN_POLARITY = "rc", +1
PHASE_TRIM, PHASE_POLARITY = "rs1", +1
MID_CODE = 8

EQUAL = PathCode(1, 1, 29)                  # weight 27, the phase step's equal weights
EQUAL_NEG = PathCode(-1, 1, 29)

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
"""


class Shifter:
    def __init__(self, env):
        self.vdd = float(env["SIGNOFF_VDD"])
        workdir = Path(env["SIGNOFF_DIR"])
        (workdir / ".spiceinit").write_text(SPICEINIT)
        deck = workdir / "phase.sp"
        deck.write_text(
            "* phase states of the shifter\n"
            f".include {env['SIGNOFF_HEADER']}\n"
            f".include {env['SIGNOFF_NETLIST']}\n"
            f".include {bench.TOP}\n"
            + bench.ac_harness(self.vdd) + ".end\n")
        self.session = Session(deck, workdir, workdir / "phase.log")
        self.levels = {}
        self.runs = 0

    def set_codes(self, code_i, code_q, trims):
        levels = bench.code_levels(code_i, code_q, trims["rs1"], trims["rc"], self.vdd)
        changed = [f"alter v_{line} dc = {value:g}" for line, value in levels.items()
                   if self.levels.get(line) != value]
        if changed:
            self.session.command("\n".join(changed))
        self.levels.update(levels)

    def transfers(self, start, stop, points, nodes=()):
        """Complex transfers from the input pins to rfout and to the named node pairs."""
        self.runs += 1
        if points == 1:
            sweep = f"ac lin 1 {start:g} {start:g}"
        else:
            sweep = f"ac lin {points} {start:g} {stop:g}"
        pairs = [("out", "rfout_p", "rfout_n")] + list(nodes)
        script = [sweep, "let pins = v(rfin_p) - v(rfin_n)"]
        names = []
        for name, plus, minus in pairs:
            script += [f"let h_{name} = (v({plus}) - v({minus})) / pins",
                       f"let re_{name} = real(h_{name})", f"let im_{name} = imag(h_{name})",
                       f"echo re_{name} $&re_{name}", f"echo im_{name} $&im_{name}"]
            names += [f"re_{name}", f"im_{name}"]
        found = self.session.values("\n".join(script), names)
        result = {}
        for name, _, _ in pairs:
            re_values, im_values = found[f"re_{name}"], found[f"im_{name}"]
            if len(re_values) != points or len(im_values) != points:
                raise RuntimeError(f"expected {points} points of {name}")
            result[name] = [complex(a, b) for a, b in zip(re_values, im_values)]
        return result

    def level(self, code_i, code_q, trims):
        self.set_codes(code_i, code_q, trims)
        return abs(self.transfers(bench.FREQUENCY, bench.FREQUENCY, 1)["out"][0])


def search(null_above, start=0, stop=15, first=None):
    """Largest code in the window whose decision puts the null above it."""
    low, high = start, stop
    if first is None:
        code = low
        for bit in (8, 4, 2, 1):
            if code + bit <= high and null_above(code + bit):
                code += bit
        return code
    while low < high:
        middle = (low + high + 1) // 2
        if null_above(middle):
            low = middle
        else:
            high = middle - 1
    return low


def trim_search(shifter):
    trims = {"rs1": MID_CODE, "rc": MID_CODE}

    def gain_above(code):
        trial = dict(trims, **{GAIN_TRIM: code})
        i_level = shifter.level(*codes.I_ONLY, trial)
        q_level = shifter.level(*codes.Q_ONLY, trial)
        return (i_level > q_level) == (GAIN_POLARITY > 0)

    def phase_above(code):
        trial = dict(trims, **{PHASE_TRIM: code})
        sum_level = shifter.level(EQUAL, EQUAL, trial)
        difference_level = shifter.level(EQUAL, EQUAL_NEG, trial)
        return (sum_level > difference_level) == (PHASE_POLARITY > 0)

    trims[GAIN_TRIM] = search(gain_above)
    trims[PHASE_TRIM] = search(phase_above)
    for name, decide in ((GAIN_TRIM, gain_above), (PHASE_TRIM, phase_above)):
        centre = trims[name]
        trims[name] = search(decide, max(0, centre - 2), min(15, centre + 2), first=centre)
    return trims


def main():
    env = bench.signoff_env()
    shifter = Shifter(env)
    try:
        trims = trim_search(shifter)

        shifter.set_codes(*codes.I_ONLY, trims)
        h_i = shifter.transfers(bench.FREQUENCY, bench.FREQUENCY, 1)["out"][0]
        shifter.set_codes(*codes.Q_ONLY, trims)
        h_q = shifter.transfers(bench.FREQUENCY, bench.FREQUENCY, 1)["out"][0]
        iq_gain, iq_phase = measure.iq_imbalance(h_i, h_q)

        table = codes.read_table(name="max")
        band = {}
        centre = []
        blocks = None
        start, stop, points = BAND
        for state, (code_i, code_q) in enumerate(table):
            shifter.set_codes(code_i, code_q, trims)
            nodes = [("qaf", "xdut.i_p", "xdut.i_n"), ("vga", "xdut.out_p", "xdut.out_n")] if state == 0 else []
            result = shifter.transfers(start, stop, points, nodes)
            band[state] = result["out"]
            centre.append(result["out"][CENTRE_INDEX])
            if state == 0:
                blocks = {name: result[name][CENTRE_INDEX] for name in ("qaf", "vga", "out")}
    finally:
        shifter.session.close()

    rms_phase, rms_gain, errors = measure.rms_errors(centre)
    frequencies = [start + (stop - start) * n / (points - 1) for n in range(points)]
    by_frequency = {f: measure.rms_errors([band[k][n] for k in range(32)])[0]
                    for n, f in enumerate(frequencies)}
    band_worst, band_frequency = measure.worst_band(by_frequency)

    for k, (h, e) in enumerate(zip(centre, errors)):
        print(f"state {k:2d}: {20 * math.log10(abs(h)):+7.2f} dB {math.degrees(cmath.phase(h)):+8.2f} deg"
              f" error {e:+6.2f} deg")
    for f in frequencies:
        print(f"band {f / 1e9:.2f} GHz: rms phase {by_frequency[f]:.2f} deg")
    qaf, vga, out = blocks["qaf"], blocks["vga"], blocks["out"]
    print(f"trim_{GAIN_TRIM}_code = {trims[GAIN_TRIM]}")
    print(f"trim_{PHASE_TRIM}_code = {trims[PHASE_TRIM]}")
    print(f"iq_gain_db = {iq_gain:.3f}")
    print(f"iq_phase_deg = {iq_phase:.3f}")
    print(f"qaf_gain_db = {20 * math.log10(abs(qaf)):.2f}")
    print(f"vga_gain_db = {20 * math.log10(abs(vga / qaf)):.2f}")
    print(f"buf_gain_db = {20 * math.log10(abs(out / vga)):.2f}")
    print(f"rms_phase_deg = {rms_phase:.3f}")
    print(f"rms_gain_db = {rms_gain:.3f}")
    print(f"band_rms_phase_deg = {band_worst:.3f}")
    print(f"band_worst_ghz = {band_frequency / 1e9:.2f}")
    print(f"gain_db = {measure.lowest_gain_db(centre):.2f}")
    print(f"ac_runs = {shifter.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
