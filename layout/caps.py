import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "vmps_steer.spice"
OUTPUTS = ("out_p", "out_n")
SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12}


def farads(text):
    text = text.lower()
    return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)


def group(net):
    if net in ("vss", "0"):
        return "vss"
    if re.fullmatch(r"x[iq]_[pn]", net):
        return "x feeds"
    if re.fullmatch(r"[iq]_g\d", net):
        return "g lines"
    if re.fullmatch(r"[iq]_gb\d", net):
        return "gb lines"
    return "other"


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else NETLIST
    coupling = defaultdict(float)
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        a, b, value = fields[1], fields[2], farads(fields[3])
        coupling[a, b] += value
        coupling[b, a] += value

    # WIRING CAPACITANCE OF THE OUTPUTS
    # The p-to-n term counts twice in differential mode.
    columns = ("vss", "p-to-n", "x feeds", "g lines", "gb lines", "other")
    print("net    " + "".join(f"{name:>10}" for name in columns) + "     total  diff_eff  (fF)")
    effective = {}
    for net in OUTPUTS:
        other_output = OUTPUTS[1 - OUTPUTS.index(net)]
        sums = dict.fromkeys(columns, 0.0)
        for (a, b), value in coupling.items():
            if a != net:
                continue
            sums["p-to-n" if b == other_output else group(b)] += value * 1e15
        total = sum(sums.values())
        effective[net] = total + sums["p-to-n"]
        print(f"{net:6} " + "".join(f"{sums[name]:10.1f}" for name in columns)
              + f"{total:10.1f}{effective[net]:10.1f}")
    low, high = sorted(effective.values())
    print(f"out_p / out_n differential mismatch {100 * (high - low) / low:.1f} %")


if __name__ == "__main__":
    main()
