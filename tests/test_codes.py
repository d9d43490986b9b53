import filecmp
import re

import pytest

from vmps import codes
from vmps.codes import PathCode


def test_weights_follow_the_code_rule():
    assert PathCode(1, 1, 31).weight == 31
    assert PathCode(-1, 1, 31).weight == -31
    assert PathCode(1, 0, 16).weight == 0.5
    assert PathCode(-1, 0, 20).weight == -4.5


@pytest.mark.parametrize("np_count", range(16, 32))
def test_segments_steer_np_units_straight(np_count):
    straight, crossed = PathCode(1, 1, np_count).segments()
    units = sum(straight[:3]) + 4 * sum(straight[3:])
    assert units == np_count
    assert all(a + b == 1 for a, b in zip(straight, crossed))


@pytest.mark.parametrize("np_count", [16, 23, 31])
def test_sign_swaps_the_same_units(np_count):
    plus_s, plus_sb = PathCode(1, 1, np_count).segments()
    minus_s, minus_sb = PathCode(-1, 1, np_count).segments()
    assert minus_s == plus_sb and minus_sb == plus_s


def test_tables_are_current(tmp_path):
    out = tmp_path / "codes.csv"
    rtl = tmp_path / "vmps_codes.sv"
    rtl.write_text(codes.RTL_PATH.read_text())
    codes.main(["--out", str(out), "--rtl", str(rtl)])
    assert filecmp.cmp(out, codes.TABLE_PATH, shallow=False)
    assert filecmp.cmp(rtl, codes.RTL_PATH, shallow=False)


def test_table_floors():
    phase, gain, _ = codes.table_floor(codes.read_table(name="max"))
    assert phase < 0.45 and gain < 0.2
    phase, _, _ = codes.table_floor(codes.read_table(name="backoff"))
    assert phase < 1.6


def test_backoff_uses_b0_zero_only():
    for code_i, code_q in codes.read_table(name="backoff"):
        assert code_i.b0 == 0 and code_q.b0 == 0


def test_read_table_refuses_a_short_table(tmp_path):
    text = codes.TABLE_PATH.read_text().splitlines()
    short = tmp_path / "short.csv"
    short.write_text("\n".join(line for line in text if not line.startswith("max,31,")) + "\n")
    with pytest.raises(ValueError):
        codes.read_table(short, "max")


def test_steering_netlist_is_current():
    import importlib.util
    from pathlib import Path
    root = Path(codes.__file__).resolve().parent.parent
    spec = importlib.util.spec_from_file_location("gen_steer", root / "cells" / "gen" / "vmps_steer.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert module.netlist() == (root / "cells" / "vmps_steer.spice").read_text()


def test_rtl_table_matches_the_committed_csv():
    text = codes.RTL_PATH.read_text()
    tables = {name: codes.read_table(name=name) for name in ("max", "backoff")}
    block = codes.rtl_table(tables)
    assert block in text
    assert text.count("entry = {") == 64


def test_rtl_table_block_must_exist(tmp_path):
    broken = tmp_path / "vmps_codes.sv"
    broken.write_text("module vmps_codes; endmodule\n")
    tables = {name: codes.read_table(name=name) for name in ("max", "backoff")}
    with pytest.raises(ValueError):
        codes.write_rtl(broken, tables)


def test_limit_pairs_balance_inside_the_rows():
    # the angle pairs within 2 deg of quadrature and the gain pairs within 0.4 dB, on the
    # safe side, wherever the other imbalance lies within its own row
    for gain_db in (-0.4, 0.0, 0.4):
        obtuse = codes.residual_balance(codes.vector("obtuse sum"), codes.vector("obtuse difference"),
                                        gain_db=gain_db)
        acute = codes.residual_balance(codes.vector("acute sum"), codes.vector("acute difference"),
                                       gain_db=gain_db)
        assert 91.5 < obtuse < 92.0 and 88.0 < acute < 88.5
    for angle_deg in (88.0, 90.0, 92.0):
        above = codes.residual_balance(codes.vector("gain above I"), codes.vector("gain above Q"),
                                       angle_deg=angle_deg)
        below = codes.residual_balance(codes.vector("gain below I"), codes.vector("gain below Q"),
                                       angle_deg=angle_deg)
        assert 0.3 < above < 0.4 and -0.4 < below < -0.3


def test_limit_pairs_name_the_passing_side():
    # obtuse sum louder below its balance, gain above I louder while Q is not too strong
    assert codes.level_difference(codes.vector("obtuse sum"), codes.vector("obtuse difference"), 91.0, 0) > 0
    assert codes.level_difference(codes.vector("obtuse sum"), codes.vector("obtuse difference"), 93.0, 0) < 0
    assert codes.level_difference(codes.vector("acute difference"), codes.vector("acute sum"), 89.0, 0) > 0
    assert codes.level_difference(codes.vector("acute difference"), codes.vector("acute sum"), 87.0, 0) < 0
    assert codes.level_difference(codes.vector("gain above I"), codes.vector("gain above Q"), 90, 0.2) > 0
    assert codes.level_difference(codes.vector("gain above I"), codes.vector("gain above Q"), 90, 0.6) < 0
    assert codes.level_difference(codes.vector("gain below Q"), codes.vector("gain below I"), 90, -0.2) > 0
    assert codes.level_difference(codes.vector("gain below Q"), codes.vector("gain below I"), 90, -0.6) < 0


def test_residual_balance_refuses_a_pair_that_never_balances():
    with pytest.raises(ValueError):
        codes.residual_balance(codes.I_ONLY, codes.vector("tone weak"), gain_db=0.0)


def test_sequencer_selects_match_the_vectors():
    text = (codes.RTL_PATH.parent / "vmps_cal.sv").read_text()
    found = {name.lower().replace("_", " "): int(value) for name, value in
             re.findall(r"localparam logic \[3:0\] SELECT_(\w+)\s*=\s*4'd(\d+);", text)}
    found["i-only"] = found.pop("i")
    found["q-only"] = found.pop("q")
    assert found.pop("table") == 0
    assert found == {name.lower(): value for name, value, _ in codes.CALIBRATION}
