"""Shared pieces of the shifter's benches: the DUT line, its sources and code levels."""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "vmps.spice"

SOURCE_OHMS = 50
LOAD_OHMS = 50
IREF = "20u"
FREQUENCY = 2.45e9


def top_ports():
    text = TOP.read_text()
    match = re.search(r"^\.subckt\s+vmps\s+(.*?)\n(?!\+)", text, re.S | re.M)
    if not match:
        raise ValueError(f"{TOP}: no .subckt vmps")
    return match.group(1).replace("\n+", " ").split()


CONTROL_PREFIXES = ("i_s", "q_s", "i_sb", "q_sb", "bi0", "bq0", "rs1_t", "rc_t", "cp_t")
DETECTOR_LINES = ("hold_a", "hold_b", "det_reset", "det_en", "cmp_clk")


def control_lines():
    return [p for p in top_ports() if p.startswith(CONTROL_PREFIXES) or p in DETECTOR_LINES]


def dut_line():
    return "Xdut " + " ".join("0" if p == "vss" else p for p in top_ports()) + " vmps"


COARSE_RESET = 2


def code_levels(code_i, code_q, rs1, rc, vdd, cp=COARSE_RESET):
    """DC level of every control line for one pair of path codes and trims."""
    levels = {}
    for prefix, code in (("i", code_i), ("q", code_q)):
        straight, crossed = code.segments()
        for k in range(10):
            levels[f"{prefix}_s{k}"] = vdd * straight[k]
            levels[f"{prefix}_sb{k}"] = vdd * crossed[k]
        levels[f"b{prefix}0"] = vdd * code.b0
        levels[f"b{prefix}0b"] = vdd * (1 - code.b0)
    for k in range(4):
        levels[f"rs1_t{k}"] = vdd * ((rs1 >> k) & 1)
        levels[f"rc_t{k}"] = vdd * ((rc >> k) & 1)
    for k in range(2):
        levels[f"cp_t{k}"] = vdd * ((cp >> k) & 1)
    return levels


def coil_params(header):
    """The header's .param lines of the coil, to repeat after the top level's defaults."""
    lines = []
    for line in header.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".param" and fields[1].lower().startswith("coil_"):
            lines.append(line.strip())
    return "\n".join(lines) + "\n" if lines else ""


def signoff_env():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"error: {', '.join(missing)} not set; run this bench through signoff")
    return {name: os.environ[name] for name in names}


def ac_harness(vdd):
    """Sources and loads around the DUT for small-signal runs, control lines at 0 V."""
    lines = [
        dut_line(),
        f"Vdd vdd 0 {vdd}",
        f"Iref vdd iref {IREF}",
        "Vsp sp 0 dc 0 ac 0.5",
        "Vsn sn 0 dc 0 ac 0.5 180",
        f"Rsp sp rfin_p {SOURCE_OHMS}",
        f"Rsn sn rfin_n {SOURCE_OHMS}",
        f"Rlp vdd rfout_p {LOAD_OHMS}",
        f"Rln vdd rfout_n {LOAD_OHMS}",
        "Ccmp cmp_out 0 5f",
        "Cvalid cmp_valid 0 5f",
    ]
    lines += [f"V_{line} {line} 0 dc 0" for line in control_lines()]
    return "\n".join(lines) + "\n"
