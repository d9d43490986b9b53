"""Hold, reset and compare times of the calibration, read from its RTL and the clock constraint."""

import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CAL_RTL = ROOT / "rtl" / "vmps_cal.sv"
CLOCK_SDC = ROOT / "benches" / "flow" / "vmps_ctrl.sdc"
MASKS = ("HOLD_A_SLOTS", "HOLD_B_SLOTS", "FIRST_SLOTS", "COMPARE_SLOTS")

# The half-clock edges come from the negedge flops that cut the reset and the holds.
NEGEDGE_CUTS = ("hold_a_cut <= hold_a_last;", "hold_b_cut <= hold_b_last;", "reset_cut  <= first_clock;")


class TimingError(ValueError):
    pass


@dataclass(frozen=True)
class Timing:
    clock: float           # s
    reset: float           # det_reset high from the opening edge
    hold: float            # a hold open, reset included
    track: float           # held level tracking after the reset
    hold_period: float     # from one hold's opening to the next one's
    compare: float         # cmp_clk high
    hold_to_compare: float # longest time a held level waits for its compare


def read_masks(text):
    masks = {}
    for name in MASKS:
        found = re.findall(rf"localparam\s+logic\s*\[(\d+):0\]\s+{name}\s*=\s*(\d+)'b([01_]+)\s*;", text)
        if len(found) != 1:
            raise TimingError(f"{name}: expected one localparam, found {len(found)}")
        top, width, bits = found[0]
        bits = bits.replace("_", "")
        if int(top) + 1 != int(width) or len(bits) != int(width):
            raise TimingError(f"{name}: width {width} does not match its declaration or its bits")
        masks[name] = [int(bit) for bit in reversed(bits)]
    widths = {len(mask) for mask in masks.values()}
    if len(widths) != 1:
        raise TimingError("slot masks of different widths")
    return masks


def runs(mask):
    """(first slot, length) of each run of ones."""
    found = []
    slot = 0
    while slot < len(mask):
        if mask[slot]:
            start = slot
            while slot < len(mask) and mask[slot]:
                slot += 1
            found.append((start, slot - start))
        else:
            slot += 1
    return found


def read_period(text):
    found = re.findall(r"create_clock\s+-name\s+clk\s+-period\s+(\S+)", text)
    if len(found) != 1:
        raise TimingError(f"expected one clk period, found {len(found)}")
    try:
        period = float(found[0]) * 1e-9
    except ValueError:
        raise TimingError(f"garbled clock period {found[0]!r}") from None
    if not 0 < period < 1e-6:
        raise TimingError(f"clock period {found[0]} ns out of range")
    return period


def derive(rtl_text, sdc_text):
    masks = read_masks(rtl_text)
    if not all(cut in rtl_text for cut in NEGEDGE_CUTS) or "always_ff @(negedge clk" not in rtl_text:
        raise TimingError("the negedge cuts of the holds and the reset are missing")
    clock = read_period(sdc_text)

    holds = runs(masks["HOLD_A_SLOTS"]) + runs(masks["HOLD_B_SLOTS"])
    lengths = {length for _, length in holds}
    if not holds or len(lengths) != 1:
        raise TimingError(f"holds of unequal lengths {sorted(lengths)}")
    length = lengths.pop()
    if length < 2:
        raise TimingError("a hold of one clock closes on its own reset's edge")
    firsts = [slot for slot, bit in enumerate(masks["FIRST_SLOTS"]) if bit]
    if sorted(start for start, _ in holds) != firsts:
        raise TimingError("FIRST_SLOTS does not mark the first slot of every hold")
    overlap = [a and b for a, b in zip(masks["HOLD_A_SLOTS"], masks["HOLD_B_SLOTS"])]
    if any(overlap):
        raise TimingError("hold_a and hold_b share a slot")

    # A compare right after a closing hold ends a decision's order; its held levels wait from
    # the closing of the earlier hold since the compare before. Repeated compares sit in slots
    # of their own past the orders and are left out.
    compares = runs(masks["COMPARE_SLOTS"])
    if not compares or {width for _, width in compares} != {1}:
        raise TimingError("compares of other than one clock")
    waits = []
    previous = 0
    for start, _ in compares:
        before = [hold_start + length - 1 for hold_start, _ in holds if previous <= hold_start < start]
        if before and max(before) == start - 1:
            waits.append((start - min(before) - 0.5) * clock)
            previous = start + 1
    if not waits:
        raise TimingError("no compare follows a closing hold")

    reset = clock / 2
    hold = (length - 1) * clock + clock / 2
    return Timing(clock=clock, reset=reset, hold=hold, track=hold - reset, hold_period=length * clock,
                  compare=clock, hold_to_compare=max(waits))


def calibration_timing(rtl=CAL_RTL, sdc=CLOCK_SDC):
    try:
        rtl_text, sdc_text = Path(rtl).read_text(), Path(sdc).read_text()
    except OSError as error:
        raise TimingError(f"cannot read {error.filename}") from None
    return derive(rtl_text, sdc_text)
