"""Small-signal session of the whole shifter and the direct search of the two QAF trims."""

from pathlib import Path

from vmps import bench, codes
from vmps.codes import PathCode
from vmps.spice import Session

# Which trim balances which figure, and which way a higher code moves it, from the trim
# table of the QAF bench: a higher RC code lowers the I gain, a higher RS1 code raises
# the I/Q angle.
GAIN_TRIM, GAIN_POLARITY = "rc", +1
PHASE_TRIM, PHASE_POLARITY = "rs1", +1
MID_CODE = 8

EQUAL = PathCode(1, 1, 26)                  # weight 21, I+Q near the I-only level
EQUAL_NEG = PathCode(-1, 1, 26)

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
"""


class Shifter:
    """One ngspice session of the whole shifter for .ac runs, so one mismatch sample."""

    def __init__(self, env, name="phase"):
        self.vdd = float(env["SIGNOFF_VDD"])
        workdir = Path(env["SIGNOFF_DIR"])
        (workdir / ".spiceinit").write_text(SPICEINIT)
        deck = workdir / f"{name}.sp"
        deck.write_text(
            f"* {name}: small-signal runs of the shifter\n"
            f".include {env['SIGNOFF_HEADER']}\n"
            f".include {env['SIGNOFF_NETLIST']}\n"
            f".include {bench.TOP}\n"
            + bench.ac_harness(self.vdd) + ".end\n")
        self.session = Session(deck, workdir, workdir / f"{name}.log")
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

    def transfer(self, code_i, code_q, trims):
        self.set_codes(code_i, code_q, trims)
        return self.transfers(bench.FREQUENCY, bench.FREQUENCY, 1)["out"][0]

    def level(self, code_i, code_q, trims):
        return abs(self.transfer(code_i, code_q, trims))

    def close(self):
        self.session.close()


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
    """Both trims from level decisions on .ac runs, in the calibration's order."""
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
