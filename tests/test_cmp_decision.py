import importlib.util
import re
import sys
from pathlib import Path

import pytest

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
