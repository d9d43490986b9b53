"""Figures of the function bench from its waveforms and the decision schedule."""

import cmath
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from vmps import bench, measure                              # noqa: E402
from vmps.measure import MeasureError                        # noqa: E402

COLUMNS = ("rfin_p", "rfin_n", "rfout_p", "rfout_n", "cmp_out", "cmp_valid", "vdd", "i_vdd")


def read_waveforms(path):
    times, columns = measure.read_wrdata(path, len(COLUMNS))
    return times, dict(zip(COLUMNS, columns))


def read_schedule(path):
    rows = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"no schedule: {error}") from error
    for line in text.splitlines():
        if not line or line.startswith("#") or line.startswith("kind,"):
            continue
        fields = line.split(",")
        if len(fields) != 5:
            raise MeasureError(f"garbled schedule row: {line}")
        kind, name, start, stop, expect = fields
        try:
            rows.append((kind, name, float(start), float(stop), expect))
        except ValueError as error:
            raise MeasureError(f"garbled schedule row: {line}") from error
    return rows


def value_at(times, values, time):
    for k in range(1, len(times)):
        if times[k] >= time:
            t0, t1 = times[k - 1], times[k]
            share = (time - t0) / (t1 - t0) if t1 > t0 else 0.0
            return values[k - 1] + share * (values[k] - values[k - 1])
    raise MeasureError(f"waveform ends before {time} s")


def average(times, values, start, stop):
    total = 0.0
    for k in range(1, len(times)):
        t0, t1 = times[k - 1], times[k]
        a, b = max(t0, start), min(t1, stop)
        if b <= a:
            continue
        slope = (values[k] - values[k - 1]) / (t1 - t0)
        va = values[k - 1] + slope * (a - t0)
        vb = values[k - 1] + slope * (b - t0)
        total += 0.5 * (va + vb) * (b - a)
    return total / (stop - start)


def figures(times, data, schedule, invalid=()):
    """Print the bench's figures; decisions of the pairs named in invalid count as wrong."""
    pins = [p - n for p, n in zip(data["rfin_p"], data["rfin_n"])]
    out = [p - n for p, n in zip(data["rfout_p"], data["rfout_n"])]
    transfers = []
    errors_out = []
    for kind, name, start, stop, expect in schedule:
        if kind == "state":
            h_in = measure.tone_phasor(times, pins, bench.FREQUENCY, start, stop)
            h_out = measure.tone_phasor(times, out, bench.FREQUENCY, start, stop)
            transfers.append(h_out / h_in)
    states_ok = measure.states_within(transfers)
    _, _, errors = measure.rms_errors(transfers)
    mean = sum(errors) / len(errors)

    def read(time, column="cmp_out"):
        level = value_at(times, data[column], time)
        supply = value_at(times, data["vdd"], time)
        if 0.2 * supply < level < 0.8 * supply:
            return None, level
        return ("1" if level > supply / 2 else "0"), level

    decisions = 0
    wrong = 0
    for kind, name, start, stop, expect in schedule:
        if kind != "decision":
            continue
        before, _ = read(start)
        decided, level = read(stop)
        valid, _ = read(stop, "cmp_valid")
        decisions += 1
        # a decision that matches the level already held shows nothing, and one without
        # the comparator's flag is no decision to the logic
        if decided != expect or before == expect or valid != "1" or name[:-1] in invalid:
            wrong += 1
        errors_out.append(f"decision {name}: expected {expect}, read {decided} ({level:.3f} V), "
                          f"valid {valid}, held {before} before the clock")

    power = None
    for kind, name, start, stop, expect in schedule:
        if kind == "power":
            product = [v * -i for v, i in zip(data["vdd"], data["i_vdd"])]
            power = average(times, product, start, stop)
    if power is None or decisions < 2 or decisions % 2:
        raise MeasureError("schedule lacks the power window or the swapped decision pairs")

    for k, (h, e) in enumerate(zip(transfers, errors)):
        print(f"state {k:2d}: {20 * math.log10(abs(h)):+7.2f} dB "
              f"{math.degrees(cmath.phase(h)):+8.2f} deg error {e - mean:+6.2f} deg")
    for line in errors_out:
        print(line)
    print(f"states_ok = {states_ok}")
    print(f"decision_errors = {wrong}")
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"transient_rms_phase_deg = {measure.rms_errors(transfers)[0]:.3f}")
