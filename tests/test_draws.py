import re
from pathlib import Path

import pytest

from vmps import model

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """.subckt small_det in out vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XR1 vdd out vss sky130_fd_pr__res_high_po_0p35 l=10
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
.ends
.subckt small_cmp a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
.ends
"""


def placed(text):
    """Instances of subcircuits, in order."""
    return [fields[0] for fields in (line.split() for line in text.splitlines())
            if fields and fields[0][0] in "xX"]


# NETLIST PARSE

def test_transistors_of_each_cell():
    found = model.cell_transistors(NETLIST)
    assert found["small_det"] == [("XM1", "sky130_fd_pr__nfet_01v8"), ("XM2", "sky130_fd_pr__pfet_01v8")]
    assert found["small_cmp"] == [("XM1", "sky130_fd_pr__nfet_01v8_lvt")]


def test_prints_name_the_inner_device():
    prints = model.delvto_prints({"Xdet": "small_det"}, model.cell_transistors(NETLIST), prefix="xdut.")
    assert prints == ["print @m.xdut.xdet.xm1.msky130_fd_pr__nfet_01v8[delvto]",
                      "print @m.xdut.xdet.xm2.msky130_fd_pr__pfet_01v8[delvto]"]


def test_drawn_instances_in_deck_order():
    deck = "Vdd vdd 0 1.8\nXcmp a b vdd 0 vmps_cmp\nXbha s 0 0 vdd vdd h sky130_fd_sc_hd__buf_2\n" \
           "Xdet in out vdd 0 vmps_det\n"
    assert model.drawn_instances(deck) == {"Xcmp": "vmps_cmp", "Xdet": "vmps_det"}


# ORDER OF THE DECKS

def test_top_level_places_the_drawn_cells_first():
    text = (ROOT / "cells" / "vmps.spice").read_text()
    assert placed(text)[:len(model.DRAWN)] == list(model.DRAWN)


@pytest.mark.parametrize("bench", ["det_slope", "cmp_decision"])
def test_model_decks_place_the_drawn_cells_first(bench):
    text = (ROOT / "benches" / "blocks" / f"{bench}.py").read_text()
    deck = re.search(r'^DECK = """(.*?)"""', text, re.S | re.M).group(1)
    instances = placed(deck)
    drawn = [k for k in instances if k in model.DRAWN]
    assert drawn == list(model.DRAWN[:len(drawn)])
    assert instances[:len(drawn)] == drawn


# CHECK

def decks(tmp_path):
    session = tmp_path / "characterise.sp"
    session.write_text("* session\n.include top.spice\nXdut a b vmps\n.end\n")
    deck = tmp_path / "det_levels.sp"
    deck.write_text("* det\nXdet in out vdd 0 small_det\nXcmp a b vdd 0 small_cmp\n.end\n")
    return session, deck


def fake_draws(shift):
    def draws(deck, prints):
        values = {}
        for line in prints:
            name = re.search(r"@m\.(\S+)\[delvto\]", line).group(1)
            values[name] = 0.01 + (shift if deck.name == "det_levels.sp" and "xcmp" in name else 0)
        return values
    return draws


def test_same_draws_pass(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "deck_draws", fake_draws(0.0))
    session, deck = decks(tmp_path)
    found = model.check_draws(session, [deck], NETLIST)
    assert set(found) == {"Xdet", "Xcmp"} and len(found["Xdet"]) == 2


def test_other_draw_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "deck_draws", fake_draws(1e-3))
    session, deck = decks(tmp_path)
    with pytest.raises(model.ModelError, match="xcmp.xm1"):
        model.check_draws(session, [deck], NETLIST)


def test_drawn_cells_out_of_order_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "deck_draws", fake_draws(0.0))
    session, deck = decks(tmp_path)
    deck.write_text("* det\nXcmp a b vdd 0 small_cmp\nXdet in out vdd 0 small_det\n.end\n")
    with pytest.raises(model.ModelError, match="order"):
        model.check_draws(session, [deck], NETLIST)
