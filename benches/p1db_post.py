#!/usr/bin/env python3
"""Input 1 dB compression point from the p1db bench's power steps."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vmps import bench, measure                              # noqa: E402
from vmps.measure import MeasureError                        # noqa: E402

LEVELS_DBM = [-30 + 2 * n for n in range(19)]
WINDOW = (3e-9, 8e-9)


def compression_point(levels_dbm, gains_db, drop_db=1.0):
    """Input level where the gain first falls drop_db under the small-signal gain."""
    if len(levels_dbm) != len(gains_db) or len(levels_dbm) < 2:
        raise MeasureError("levels and gains differ in number")
    reference = gains_db[0]
    for k in range(1, len(gains_db)):
        if gains_db[k] <= reference - drop_db:
            g0, g1 = gains_db[k - 1] - reference, gains_db[k] - reference
            share = (-drop_db - g0) / (g1 - g0)
            return levels_dbm[k - 1] + share * (levels_dbm[k] - levels_dbm[k - 1])
    return None


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", "."))
    gains = []
    try:
        for n, level in enumerate(LEVELS_DBM):
            times, (rfin_p, rfin_n, rfout_p, rfout_n) = measure.read_wrdata(workdir / f"p1db_{n}", 4)
            pins = [p - q for p, q in zip(rfin_p, rfin_n)]
            out = [p - q for p, q in zip(rfout_p, rfout_n)]
            h_in = measure.tone_phasor(times, pins, bench.FREQUENCY, *WINDOW)
            h_out = measure.tone_phasor(times, out, bench.FREQUENCY, *WINDOW)
            gains.append(20 * math.log10(abs(h_out) / abs(h_in)))
            print(f"{level:+4d} dBm: gain {gains[-1]:+6.2f} dB")
        point = compression_point(LEVELS_DBM, gains)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if point is None:
        print(f"error: no 1 dB compression up to {LEVELS_DBM[-1]} dBm", file=sys.stderr)
        return 2
    print(f"small_signal_gain_db = {gains[0]:.2f}")
    print(f"ip1db_dbm = {point:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
