import importlib.util
import math
import re
import sys
from pathlib import Path

import pytest

from vmps.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
spec = importlib.util.spec_from_file_location("cmp_decision", ROOT / "benches" / "blocks" / "cmp_decision.py")
cmp_decision = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cmp_decision)

ENV = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist.spice", "SIGNOFF_VDD": "1.8"}
PAIRS = [(1.05, -0.02), (1.05, 0.002), (1.07, -0.002)]
AMPLITUDES = [(0.070, 0.090), (0.0801, 0.0799), (0.0780, 0.0782)]


def steps(line):
    words = line.split()
    return [(float(t[:-1]) * 1e-9, float(v)) for t, v in zip(words[::2], words[1::2])]


def test_schedule_follows_the_logic():
    lines, edges, stop = cmp_decision.schedule(PAIRS, 1.8)
    logic = cmp_decision.LOGIC
    # hold A opens, then hold B a hold period later, then cmp_clk for one clock
    assert edges[0] == pytest.approx(cmp_decision.WAKE + 2 * logic.hold_period)
    assert all(b - a == pytest.approx(2 * logic.hold_period + logic.compare) for a, b in zip(edges, edges[1:]))
    assert stop == pytest.approx(edges[-1] + logic.compare + logic.clock)
    reset = steps(lines["reset"])
    assert reset[1][0] == pytest.approx(cmp_decision.WAKE)
    assert reset[3][0] == pytest.approx(cmp_decision.WAKE + logic.reset)
    hold_a = steps(lines["hold_a"])
    assert hold_a[3][0] - hold_a[1][0] == pytest.approx(logic.hold)


def test_source_levels_step_as_the_holds_open():
    lines, _, _ = cmp_decision.schedule(PAIRS[:1], 1.8)
    level = steps(lines["level"])
    assert level[1][0] == pytest.approx(cmp_decision.WAKE)
    assert [value for _, value in level[2::2]] == pytest.approx([1.06, 1.04])


def test_tone_amplitudes_step_ahead_of_the_holds():
    lines, _, _ = cmp_decision.schedule(PAIRS, 1.8, AMPLITUDES)
    level = steps(lines["level"])
    opens = [t for t, v in steps(lines["hold_a"])[1::2] if v == 0] + \
            [t for t, v in steps(lines["hold_b"])[1::2] if v == 0]
    assert sorted(opens)[:6] == pytest.approx(sorted(t + cmp_decision.LEAD for t, _ in level[1::2]))
    assert [value for _, value in level[2::2]] == pytest.approx([a for pair in AMPLITUDES for a in pair])


def instances(text):
    return [line.split()[0] for line in text.splitlines() if re.match(r"^[XRCVBI]\w*\s", line)]


def test_tone_deck_places_detector_comparator_and_bias_first():
    text, edges = cmp_decision.deck_text(ENV, PAIRS, "cmp_resolve", cmp_decision.Tone(AMPLITUDES, 0.9))
    found = instances(text)
    assert found[:3] == ["Xdet", "Xcmp", "Xbias"]
    assert "Xdet out_p out_n " in text and "Vlevel level 0 pwl(" in text
    assert "alter vscale dc = gain" in text and "xdet.filt" not in text
    assert re.search(r"^Ven en 0 1\.8$", text, re.M)
    assert len(edges) == len(PAIRS)


def test_source_deck_keeps_the_gain_stages_off():
    text, _ = cmp_decision.deck_text(ENV, PAIRS, "cmp_decision")
    assert instances(text)[:2] == ["Xdet", "Xcmp"] and "Xbias" not in text
    assert "Vlevel xdet.filt 0 pwl(" in text and re.search(r"^Ven en 0 0$", text, re.M)


# AMPLITUDE CHOICE

TABLE = [(0.0, 1.40), (0.06, 0.90), (0.08, 0.85), (0.10, 0.82), (0.12, 0.80)]


@pytest.mark.parametrize("amplitude, level", TABLE[1:])
def test_amplitude_at_a_table_point(amplitude, level):
    assert cmp_decision.amplitude_for(TABLE, level) == pytest.approx(amplitude, rel=1e-12)


def test_amplitude_interpolates_on_log_amplitude():
    # a third of the way down from 0.85 to 0.82 V is a third of the way on log amplitude
    expected = 0.08 * (0.10 / 0.08) ** (1 / 3)
    assert cmp_decision.amplitude_for(TABLE, 0.84) == pytest.approx(expected, rel=1e-12)


def test_amplitude_of_a_log_linear_detector_is_exact():
    slope = 0.035 / math.log(10 ** (1 / 20))          # 35 mV/dB
    table = [(0.0, 1.4)] + [(a, 1.0 - slope * math.log(a / 0.08)) for a in (0.056, 0.072, 0.088, 0.104)]
    for amplitude in (0.06, 0.0801, 0.0802, 0.1):
        level = 1.0 - slope * math.log(amplitude / 0.08)
        assert cmp_decision.amplitude_for(table, level) == pytest.approx(amplitude, rel=1e-12)


def test_amplitude_past_the_ends_extends_the_end_segments():
    above = cmp_decision.amplitude_for(TABLE, 0.91)
    assert above == pytest.approx(0.06 * (0.08 / 0.06) ** (-0.01 / 0.05), rel=1e-12)
    below = cmp_decision.amplitude_for(TABLE, 0.79)
    assert below == pytest.approx(0.12 * (0.12 / 0.10) ** (0.01 / 0.02), rel=1e-12)


def test_amplitude_of_a_table_that_does_not_fall_fails():
    with pytest.raises(MeasureError, match="fall"):
        cmp_decision.amplitude_for([(0.0, 1.4), (0.06, 0.9), (0.08, 0.9)], 0.9)
    with pytest.raises(MeasureError, match="two"):
        cmp_decision.amplitude_for([(0.0, 1.4), (0.06, 0.9)], 0.9)


def test_hold_amplitudes_take_each_hold_from_its_own_table():
    tables = {"a": TABLE, "b": [(amplitude, level - 0.03) for amplitude, level in TABLE]}
    assert cmp_decision.hold_amplitudes([(0.85, 0.82)], tables) == [pytest.approx((0.08, 0.08))]


# CORRECTION RUN

SLOPE = 0.035 / math.log(10 ** (1 / 20))       # 35 mV/dB


def detector(amplitude):
    return 1.0 - SLOPE * math.log(amplitude / 0.08)


def fake_compares(offsets, gain=1.0):
    """compares() of a detector whose slope is gain times its table's and which holds each
    side's offset above it, the offsets changing from one run to the next as given."""
    runs = iter(offsets)

    def run(env, pairs, name="cmp_decision", tone=None):
        offset_a, offset_b = next(runs)
        found = []
        for (level, difference), (amplitude_a, amplitude_b) in zip(pairs, tone.amplitudes):
            va = 1.0 + gain * (detector(amplitude_a) - 1.0) + offset_a
            vb = 1.0 + gain * (detector(amplitude_b) - 1.0) + offset_b
            found.append(cmp_decision.Decision(
                level=level, difference=difference, held=vb - va, common=(va + vb) / 2, decided=True,
                out=vb > va, valid=True, decision=1e-9, margin=24e-9, kick=0.0, kick_common=0.0))
        return found
    return run


def log_linear_tables():
    return {side: [(0.0, 1.7)] + [(a, detector(a)) for a in (0.06, 0.07, 0.09, 0.1)] for side in ("a", "b")}


PAIRS_BOTH_SIGNS = [(1.0, -0.02), (0.99, 0.002), (0.99, -0.002), (1.01, 0.002), (1.01, -0.002)]


def test_correction_run_sets_the_asked_difference(monkeypatch):
    monkeypatch.setattr(cmp_decision, "compares", fake_compares([(0.003, -0.002)] * 2))
    found = cmp_decision.tone_compares({}, PAIRS_BOTH_SIGNS, log_linear_tables(), 0.9)
    # the first run held 5 mV too little, the second holds what was asked
    assert [d.held for d in found] == pytest.approx([d for _, d in PAIRS_BOTH_SIGNS], abs=1e-9)
    assert [d.common for d in found] == pytest.approx([level for level, _ in PAIRS_BOTH_SIGNS], abs=1e-9)


def test_correction_run_with_a_steeper_detector(monkeypatch):
    # 1.5 times the table's slope: the opposite pairs give the gain, and the differences
    # land on the asked ones although the levels do not
    monkeypatch.setattr(cmp_decision, "compares", fake_compares([(0.003, -0.002)] * 2, gain=1.5))
    found = cmp_decision.tone_compares({}, PAIRS_BOTH_SIGNS, log_linear_tables(), 0.9)
    assert [d.held for d in found[1:]] == pytest.approx([d for _, d in PAIRS_BOTH_SIGNS[1:]], abs=1e-9)


def test_correction_without_an_opposite_pair_moves_back_its_error():
    first = [cmp_decision.Decision(level=1.0, difference=-0.02, held=-0.019, common=1.004, decided=True,
                                   out=False, valid=True, decision=1e-9, margin=24e-9, kick=0.0,
                                   kick_common=0.0)]
    (a, b), = cmp_decision.corrected_targets([(1.0, -0.02)], first)
    assert b - a == pytest.approx(-0.021) and (a + b) / 2 == pytest.approx(0.996)


def test_correction_run_that_misses_fails(monkeypatch):
    monkeypatch.setattr(cmp_decision, "compares", fake_compares([(0.003, -0.002), (0.0, 0.0003)]))
    with pytest.raises(MeasureError, match="after the correction"):
        cmp_decision.tone_compares({}, PAIRS_BOTH_SIGNS, log_linear_tables(), 0.9)


def test_no_correction_run_where_the_first_one_holds(monkeypatch):
    runs = []

    def run(env, pairs, name="cmp_decision", tone=None):
        runs.append(name)
        return fake_compares([(0.001, 0.001)])(env, pairs, name, tone)
    monkeypatch.setattr(cmp_decision, "compares", run)
    found = cmp_decision.tone_compares({}, PAIRS_BOTH_SIGNS, log_linear_tables(), 0.9)
    assert runs == ["cmp_decision"]
    assert [d.held for d in found] == pytest.approx([d for _, d in PAIRS_BOTH_SIGNS], abs=1e-9)
