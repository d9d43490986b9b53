"""Phase and gain error of the 32 phase states, and the I/Q imbalance after calibration."""

import argparse
import cmath
import math
import sys

STATES = 32
STEP_DEG = 360.0 / STATES


class MeasureError(ValueError):
    pass


def wrap_deg(angle):
    return (angle + 180.0) % 360.0 - 180.0


def check_transfers(transfers, count=STATES):
    values = list(transfers)
    if len(values) != count:
        raise MeasureError(f"expected {count} transfers, got {len(values)}")
    for index, value in enumerate(values):
        if not isinstance(value, complex):
            raise MeasureError(f"transfer {index} is not a complex number: {value!r}")
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise MeasureError(f"transfer {index} is not finite: {value!r}")
        if value == 0:
            raise MeasureError(f"transfer {index} is zero")
    return values


def phase_errors(transfers, step_deg=STEP_DEG, count=STATES):
    """e_k = wrap(arg H_k - arg H_0 - k step) for each state."""
    values = check_transfers(transfers, count)
    reference = math.degrees(cmath.phase(values[0]))
    return [wrap_deg(math.degrees(cmath.phase(value)) - reference - step_deg * k)
            for k, value in enumerate(values)]


def _rms_about_mean(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / len(values))


def rms_errors(transfers, step_deg=STEP_DEG, count=STATES):
    """RMS phase error (deg) and RMS gain error (dB), each taken about its mean."""
    errors = phase_errors(transfers, step_deg, count)
    gains = [20 * math.log10(abs(value)) for value in transfers]
    return _rms_about_mean(errors), _rms_about_mean(gains), errors


def pair_angle_deg(level_sum, level_difference):
    """Quadrature error that the I+Q against I-Q levels show, for paths of equal weight.

    |I+Q|^2 / |I-Q|^2 = (1 + sin e) / (1 - sin e) for two equal vectors e away from 90 deg.
    """
    for name, level in (("sum", level_sum), ("difference", level_difference)):
        if not (isinstance(level, (int, float)) and math.isfinite(level) and level > 0):
            raise MeasureError(f"{name} level is not a positive number: {level!r}")
    ratio = (level_sum / level_difference) ** 2
    return math.degrees(math.asin((ratio - 1) / (ratio + 1)))


def states_within(transfers, tolerance_deg=STEP_DEG / 2, step_deg=STEP_DEG, count=STATES):
    """States whose phase error lies within the tolerance of the median error.

    The median, not the mean, is the reference, so one state that is far off cannot
    pull the others out of the tolerance.
    """
    errors = phase_errors(transfers, step_deg, count)
    ordered = sorted(errors)
    middle = len(ordered) // 2
    median = ordered[middle] if len(ordered) % 2 else 0.5 * (ordered[middle - 1] + ordered[middle])
    return sum(1 for e in errors if abs(e - median) <= tolerance_deg)


def worst_band(rms_by_frequency):
    """Largest RMS phase error over a band, with the frequency where it occurs."""
    items = list(rms_by_frequency.items())
    if not items:
        raise MeasureError("no frequency in the band")
    for frequency, value in items:
        if not math.isfinite(value):
            raise MeasureError(f"RMS error at {frequency} Hz is not finite")
    frequency, value = max(items, key=lambda item: item[1])
    return value, frequency


def lowest_gain_db(transfers, count=STATES):
    values = check_transfers(transfers, count)
    return min(20 * math.log10(abs(value)) for value in values)


def iq_imbalance(h_a, h_b, weights_a=(31.0, 0.5), weights_b=(0.5, 31.0)):
    """I/Q gain (dB) and phase (deg from 90) from two codes with known leak weights.

    Each measured transfer is a weighted sum of the I and Q path transfers, so the two
    are solved first and compared after. A perfect QAF then reads 0 dB and 0 deg.
    """
    for name, value in (("h_a", h_a), ("h_b", h_b)):
        if not isinstance(value, complex) or not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise MeasureError(f"{name} is not a finite complex number: {value!r}")
    (ai, aq), (bi, bq) = weights_a, weights_b
    det = ai * bq - aq * bi
    if abs(det) < 1e-12:
        raise MeasureError("the two codes do not separate I and Q")
    t_i = (h_a * bq - h_b * aq) / det
    t_q = (ai * h_b - bi * h_a) / det
    if t_i == 0 or t_q == 0:
        raise MeasureError("a path transfer solves to zero")
    ratio = t_q / t_i
    return 20 * math.log10(abs(ratio)), wrap_deg(math.degrees(cmath.phase(ratio)) - 90.0)


def tone_phasor(times, values, frequency, start, stop):
    """Complex amplitude of one tone over whole cycles between start and stop.

    The waveform is taken as piecewise linear between the simulator's own time points
    and each piece is integrated exactly, so uneven steps and a DC level cost nothing.
    """
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("waveform is empty or its columns differ in length")
    cycles = math.floor((stop - start) * frequency + 1e-9)
    if cycles < 1:
        raise MeasureError("window shorter than one cycle")
    stop = start + cycles / frequency
    if times[0] > start or times[-1] < stop:
        raise MeasureError("waveform does not cover the window")
    omega = 2 * math.pi * frequency
    total = 0j
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if not (math.isfinite(v0) and math.isfinite(v1)):
            raise MeasureError(f"sample near {t0} s is not finite")
        if t1 <= start or t0 >= stop or t1 <= t0:
            continue
        slope = (v1 - v0) / (t1 - t0)
        a, b = max(t0, start), min(t1, stop)
        va = v0 + slope * (a - t0)
        # integral of (va + slope (t - a)) exp(-j w t) from a to b
        ea, eb = cmath.exp(-1j * omega * a), cmath.exp(-1j * omega * b)
        vb = va + slope * (b - a)
        total += (va * ea - vb * eb) / (1j * omega) + slope * (eb - ea) / (omega ** 2)
    return 2 * total / (stop - start)


def settle_time(times, values, tolerance, tail):
    """Last time a waveform leaves a band of +/-tolerance about its final value, which is
    the mean over the last tail seconds. A waveform still moving over that tail fails."""
    if len(times) != len(values) or len(times) < 10:
        raise MeasureError("settle_time needs matching time and value lists of 10 points or more")
    if tolerance <= 0 or tail <= 0:
        raise MeasureError("settle_time needs a positive tolerance and tail")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError("settle_time: the waveform is not finite")
    end = times[-1]
    last = [v for t, v in zip(times, values) if t >= end - tail]
    if len(last) < 3 or times[0] > end - tail:
        raise MeasureError("settle_time: the tail holds fewer than three points")
    if max(last) - min(last) > tolerance:
        raise MeasureError(f"settle_time: still moving by {max(last) - min(last):.3g} over the tail")
    final = sum(last) / len(last)
    settled = times[0]
    for t, v in zip(times, values):
        if abs(v - final) > tolerance:
            settled = t
    return settled, final


def read_wrdata(path, count, least=100):
    """ngspice wrdata output of count vectors: a time column before every value column."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    times, columns = [], [[] for _ in range(count)]
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise MeasureError(f"{path}:{number}: expected {2 * count} columns, got {len(fields)}")
        try:
            values = [float(v) for v in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot read {line[:60]!r}") from None
        times.append(values[0])
        for k in range(count):
            columns[k].append(values[2 * k + 1])
    if len(times) < least:
        raise MeasureError(f"{path}: waveform has {len(times)} points")
    return times, columns


def read_transfers(path):
    """CSV lines 'state,real,imag' (a '#' starts a comment) as a list ordered by state."""
    rows = {}
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split(",")
        try:
            state, real, imag = int(fields[0]), float(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise MeasureError(f"{path}:{number}: cannot read {line!r}") from None
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: expected 3 fields in {line!r}")
        if state in rows:
            raise MeasureError(f"{path}:{number}: state {state} given twice")
        rows[state] = complex(real, imag)
    if sorted(rows) != list(range(len(rows))):
        raise MeasureError(f"{path}: states are not 0..{len(rows) - 1}")
    return [rows[k] for k in range(len(rows))]


def main(argv=None):
    parser = argparse.ArgumentParser(description="RMS phase and gain error of measured states")
    parser.add_argument("transfers", help="CSV of state,real,imag")
    args = parser.parse_args(argv)
    try:
        transfers = read_transfers(args.transfers)
        phase, gain, errors = rms_errors(transfers)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for k, e in enumerate(errors):
        print(f"state {k:2d}: {e:+7.3f} deg, {20 * math.log10(abs(transfers[k])):+7.3f} dB")
    print(f"rms_phase_deg = {phase:.4f}")
    print(f"rms_gain_db = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
