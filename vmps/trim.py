"""Small-signal session of the whole shifter and the direct search of the two QAF trims."""

import cmath
import math
from pathlib import Path

from vmps import bench, codes
from vmps.codes import PathCode
from vmps.spice import Session

# Which trim balances which figure, and which way a higher code moves it, from the trim
# table of the QAF bench: a higher RC code lowers the I gain, a higher RS1 code raises
# the I/Q angle.
GAIN_TRIM, GAIN_POLARITY = "rc", +1
PHASE_TRIM, PHASE_POLARITY = "rs1", +1
COARSE_TRIM, COARSE_TOP = "cp", 3          # a higher coarse code raises the angle as RS1 does
MID_CODE = 8
# The coarse pass decides at a low RS1 code, so that the phase null of a range lies between
# that code and one coarse step above it, inside RS1 with two codes to each end.
COARSE_PHASE_CODE = 4
CELL_REACH = 3                              # codes a walk may jump from one cell

EQUAL = PathCode(1, 1, 27)                  # weight 23, I+Q a little over the I-only level
EQUAL_NEG = PathCode(-1, 1, 27)

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set norefvalue
"""


class Shifter:
    """One ngspice session of the whole shifter for .ac runs, so one mismatch sample."""

    def __init__(self, env, name="phase", extra=""):
        self.vdd = float(env["SIGNOFF_VDD"])
        workdir = Path(env["SIGNOFF_DIR"])
        (workdir / ".spiceinit").write_text(SPICEINIT)
        deck = workdir / f"{name}.sp"
        # The top level sets the nominal coil, so a corner's own coil lines follow it.
        coil = bench.coil_params(Path(env["SIGNOFF_HEADER"]).read_text())
        deck.write_text(
            f"* {name}: small-signal runs of the shifter\n"
            f".include {env['SIGNOFF_HEADER']}\n"
            f".include {env['SIGNOFF_NETLIST']}\n"
            f".include {bench.TOP}\n"
            + coil +
            # Each .ac run solves a fresh operating point. At ff_cold both kinds of gmin
            # stepping failed for most of them before source stepping found the point, so
            # the session goes to source stepping at once (ff_cold, one sample: the
            # records agree within 0.05%, in a fifth of the time).
            ".option gminsteps=0\n"
            + bench.ac_harness(self.vdd) + extra + ".end\n")
        self.session = Session(deck, workdir, workdir / f"{name}.log")
        self.levels = {}
        self.runs = 0

    def set_codes(self, code_i, code_q, trims):
        levels = bench.code_levels(code_i, code_q, trims["rs1"], trims["rc"], self.vdd,
                                   trims.get("cp", bench.COARSE_RESET))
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
        # Every .ac keeps a plot of the whole netlist, and a few hundred of them filled
        # the memory of a session with several benches running beside it.
        script.append("destroy all")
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

    def path_transfers(self, path, code, trims, nodes=()):
        """Transfers of one path alone, the other path at +0.5 and -0.5 on the same units."""
        results = []
        for sign in (1, -1):
            other = codes.PathCode(sign, 0, 16)
            pair = (code, other) if path == "i" else (other, code)
            self.set_codes(*pair, trims)
            results.append(self.transfers(bench.FREQUENCY, bench.FREQUENCY, 1, nodes))
        return {name: path_transfer(results[0][name][0], results[1][name][0])
                for name in results[0]}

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


def phase_decision(shifter, trims, name):
    """Decision of the sum and difference levels on one trim: is the phase null above the code?"""
    def above(code):
        trial = dict(trims, **{name: code})
        sum_level = shifter.level(EQUAL, EQUAL, trial)
        difference_level = shifter.level(EQUAL, EQUAL_NEG, trial)
        return (sum_level > difference_level) == (PHASE_POLARITY > 0)
    return above


def coarse_search(shifter):
    """Coarse phase range from bits 1 and 0, RS1 at the coarse pass's code and RC at mid code."""
    trims = {PHASE_TRIM: COARSE_PHASE_CODE, GAIN_TRIM: MID_CODE}
    return search(phase_decision(shifter, trims, COARSE_TRIM), 0, COARSE_TOP)


def trim_search(shifter):
    """The coarse range and both trims from level decisions on .ac runs, in the calibration's order."""
    trims = {"rs1": MID_CODE, "rc": MID_CODE}
    trims[COARSE_TRIM] = coarse_search(shifter)

    def gain_above(code):
        trial = dict(trims, **{GAIN_TRIM: code})
        i_level = shifter.level(*codes.I_ONLY, trial)
        q_level = shifter.level(*codes.Q_ONLY, trial)
        return (i_level > q_level) == (GAIN_POLARITY > 0)

    phase_above = phase_decision(shifter, trims, PHASE_TRIM)

    # The phase trim moves the I/Q gain by 0.2 to 0.7 dB over its range and the gain trim
    # the angle by 0.4 to 2.4 deg over its. The phase trim is found first, so that the gain
    # trim sees its final code, and each second pass takes up what the other trim turned.
    trims[PHASE_TRIM] = search(phase_above)
    trims[GAIN_TRIM] = search(gain_above)
    for name, decide in ((PHASE_TRIM, phase_above), (GAIN_TRIM, gain_above)):
        centre = trims[name]
        trims[name] = search(decide, max(0, centre - 2), min(15, centre + 2), first=centre)
    return trims


def _finite(value, name):
    if not isinstance(value, (int, float, complex)) or isinstance(value, bool):
        raise ValueError(f"{name} is not a number: {value!r}")
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise ValueError(f"{name} is not finite: {value!r}")


def table_figures(values):
    """Span (last less first), largest step and monotonicity of a trim's figure over its codes."""
    values = list(values)
    if len(values) < 2:
        raise ValueError(f"a trim table needs two codes or more, got {len(values)}")
    for code, value in enumerate(values):
        _finite(value, f"code {code}")
        if isinstance(value, complex):
            raise ValueError(f"code {code} is complex: {value!r}")
    steps = [b - a for a, b in zip(values, values[1:])]
    monotonic = all(step > 0 for step in steps) or all(step < 0 for step in steps)
    return values[-1] - values[0], max(abs(step) for step in steps), monotonic


def path_transfer(h_plus, h_minus):
    """One path's transfer from two codes in which the other path is +w and -w.

    The other path's sign only swaps its units, so its share cancels in the sum.
    """
    _finite(h_plus, "h_plus")
    _finite(h_minus, "h_minus")
    return (complex(h_plus) + complex(h_minus)) / 2


def b0_split(full, half):
    """Phase (deg) and gain (dB) of a path's b0 = 1 transfer against twice its b0 = 0 one."""
    _finite(full, "full")
    _finite(half, "half")
    if full == 0 or half == 0:
        raise ValueError("a b0 transfer is zero")
    ratio = complex(full) / complex(half)
    phase = (math.degrees(cmath.phase(ratio)) + 180.0) % 360.0 - 180.0
    return phase, 20 * math.log10(abs(ratio) / 2)


def cell_null(corners):
    """Point (u, v) in a unit cell of two codes where both figures of a bilinear fit are zero.

    corners maps (0, 0), (1, 0), (0, 1) and (1, 1) to a pair of figures. A null more than
    a few codes outside the cell comes from the plane through the corners instead, because
    the bilinear fit can fold there.
    """
    if set(corners) != {(0, 0), (1, 0), (0, 1), (1, 1)}:
        raise ValueError("a cell needs its four corners")
    for key, pair in corners.items():
        if len(pair) != 2:
            raise ValueError(f"corner {key} needs two figures")
        for value in pair:
            _finite(value, f"corner {key}")
            if isinstance(value, complex):
                raise ValueError(f"corner {key} is complex")
    f00, f10, f01, f11 = (corners[key] for key in ((0, 0), (1, 0), (0, 1), (1, 1)))

    # plane through the corners
    centre = [(f00[k] + f10[k] + f01[k] + f11[k]) / 4 for k in range(2)]
    du = [(f10[k] - f00[k] + f11[k] - f01[k]) / 2 for k in range(2)]
    dv = [(f01[k] - f00[k] + f11[k] - f10[k]) / 2 for k in range(2)]
    det = du[0] * dv[1] - du[1] * dv[0]
    if abs(det) < 1e-12:
        raise ValueError("the two figures do not separate the two codes in this cell")
    u = 0.5 - (centre[0] * dv[1] - centre[1] * dv[0]) / det
    v = 0.5 - (du[0] * centre[1] - du[1] * centre[0]) / det
    if max(-u, u - 1, -v, v - 1) > CELL_REACH:
        return u, v

    # bilinear fit
    for _ in range(50):
        value = [f00[k] * (1 - u) * (1 - v) + f10[k] * u * (1 - v) + f01[k] * (1 - u) * v
                 + f11[k] * u * v for k in range(2)]
        du = [(f10[k] - f00[k]) * (1 - v) + (f11[k] - f01[k]) * v for k in range(2)]
        dv = [(f01[k] - f00[k]) * (1 - u) + (f11[k] - f10[k]) * u for k in range(2)]
        det = du[0] * dv[1] - du[1] * dv[0]
        if abs(det) < 1e-12:
            break
        step_u = (value[0] * dv[1] - value[1] * dv[0]) / det
        step_v = (du[0] * value[1] - du[1] * value[0]) / det
        u, v = u - step_u, v - step_v
        if abs(step_u) < 1e-9 and abs(step_v) < 1e-9:
            return u, v
    raise ValueError("the bilinear fit of this cell has no null near it")


def cell_step(position):
    """Cells to move along one code so that the cell holds the position, at most CELL_REACH."""
    if -1e-9 <= position <= 1 + 1e-9:
        return 0
    return max(min(math.floor(position), CELL_REACH), -CELL_REACH)


def joint_null(figures, start=(MID_CODE, MID_CODE), top=15, cells=40):
    """Fractional codes of two trims where both figures are zero, from a walk over unit cells.

    figures(a, b) gives the pair of figures at integer codes, the first following a and
    the second b. A null beyond an end of the codes is extrapolated from the last cell,
    so it reads below 0 or above top.
    """
    a, b = (min(max(code, 0), top - 1) for code in start)
    visited = set()
    for _ in range(cells):
        corners = {(i, j): figures(a + i, b + j) for i in (0, 1) for j in (0, 1)}
        u, v = cell_null(corners)
        next_a = min(max(a + cell_step(u), 0), top - 1)
        next_b = min(max(b + cell_step(v), 0), top - 1)
        if (next_a, next_b) == (a, b):
            return a + u, b + v
        if (next_a, next_b) in visited:
            raise ValueError(f"the walk returns to cell {next_a}, {next_b} without a null")
        visited.add((a, b))
        a, b = next_a, next_b
    raise ValueError(f"no null within {cells} cells")


def worst_switch(on_resistance, leg_resistance):
    """Switch with the largest on-resistance against its leg, and that ratio."""
    if not on_resistance:
        raise ValueError("no trim switch")
    if set(on_resistance) != set(leg_resistance):
        raise ValueError("switches and legs do not match")
    ratios = {}
    for name, ron in on_resistance.items():
        leg = leg_resistance[name]
        _finite(ron, f"on-resistance of {name}")
        _finite(leg, f"leg of {name}")
        if ron <= 0 or leg <= 0:
            raise ValueError(f"{name}: resistances must be positive")
        ratios[name] = ron / leg
    name = max(ratios, key=ratios.get)
    return name, ratios[name]
