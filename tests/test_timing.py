import pytest

from vmps import timing
from vmps.timing import TimingError

RTL = timing.CAL_RTL.read_text()
SDC = timing.CLOCK_SDC.read_text()
NS = 1e-9


def test_logic_resets_for_half_a_clock_and_tracks_for_one():
    found = timing.calibration_timing()
    assert found.clock == pytest.approx(25 * NS)
    assert found.reset == pytest.approx(12.5 * NS)
    assert found.hold == pytest.approx(37.5 * NS)
    assert found.track == pytest.approx(25 * NS)
    assert found.hold_period == pytest.approx(50 * NS)
    assert found.compare == pytest.approx(25 * NS)
    assert found.hold_to_compare == pytest.approx(62.5 * NS)


def test_longer_holds_and_clock_follow():
    # three-clock holds: hold_a in slots 0..2, hold_b in 3..5, compare in 6
    rtl = (RTL.replace("HOLD_A_SLOTS  = 14'b00_0000_0110_0011", "HOLD_A_SLOTS  = 14'b00_0000_0000_0111")
              .replace("HOLD_B_SLOTS  = 14'b00_0001_1000_1100", "HOLD_B_SLOTS  = 14'b00_0000_0011_1000")
              .replace("FIRST_SLOTS   = 14'b00_0000_1010_0101", "FIRST_SLOTS   = 14'b00_0000_0000_1001")
              .replace("COMPARE_SLOTS = 14'b10_1010_0001_0000", "COMPARE_SLOTS = 14'b00_0000_0100_0000"))
    found = timing.derive(rtl, SDC.replace("-period 25.0", "-period 20.0"))
    assert found.track == pytest.approx(40 * NS)
    assert found.hold == pytest.approx(50 * NS)
    assert found.reset == pytest.approx(10 * NS)
    assert found.hold_to_compare == pytest.approx(70 * NS)


@pytest.mark.parametrize("change", [
    lambda rtl, sdc: (rtl.replace("HOLD_A_SLOTS  = 14'b00_0000_0110_0011", "HOLD_A_SLOTS  = 14'b00_0000_0111_0011"), sdc),
    lambda rtl, sdc: (rtl.replace("HOLD_B_SLOTS  = 14'b", "HOLD_B_SLOTS  = 13'b"), sdc),
    lambda rtl, sdc: (rtl.replace("localparam logic [13:0] FIRST_SLOTS", "localparam logic [13:0] FIRST"), sdc),
    lambda rtl, sdc: (rtl.replace("FIRST_SLOTS   = 14'b00_0000_1010_0101", "FIRST_SLOTS   = 14'b00_0000_1010_0011"), sdc),
    lambda rtl, sdc: (rtl.replace("reset_cut  <= first_clock;", "reset_cut  <= 1'b0;"), sdc),
    lambda rtl, sdc: (rtl.replace("COMPARE_SLOTS = 14'b10_1010_0001_0000", "COMPARE_SLOTS = 14'b10_1010_0011_0000"), sdc),
    lambda rtl, sdc: (rtl, sdc.replace("-period 25.0", "-period 25.x")),
    lambda rtl, sdc: ("", sdc),
])
def test_garbled_logic_fails(change):
    rtl, sdc = change(RTL, SDC)
    with pytest.raises(TimingError):
        timing.derive(rtl, sdc)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TimingError):
        timing.calibration_timing(tmp_path / "none.sv", timing.CLOCK_SDC)
