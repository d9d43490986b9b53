import pytest

from vmps import records

RUN_LOG = """* some deck output
rs1_switch_ratio = 0.079
rc_switch_ratio = 1.5e-1
not a figure line
gain_db = -5.05
gain_db = -5.10
"""

SIGNOFF_LOG = """qaf_trim ss_cold_lowres: rs1_switch_ratio=0.079
row rs1_switch, met on the schematic: 0.079 (at most 0.2) at ss_cold_lowres
row rs1_reach, missed on the schematic: -0.91 deg (at least 0) at ff_hot_lowv
row model_agreement, not measured: 1 of 1 runs gave no value
"""


def test_figures_take_the_last_value_of_each_name():
    found = records.figures(RUN_LOG)
    assert found == {"rs1_switch_ratio": 0.079, "rc_switch_ratio": 0.15, "gain_db": -5.10}


def test_row_verdicts():
    assert records.rows(SIGNOFF_LOG) == {"rs1_switch": "met", "rs1_reach": "missed",
                                         "model_agreement": "not measured"}


def test_bench_output_missing_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.bench_output(tmp_path, "phase", "tt")


def write_run(folder, bench, corner, text, log=""):
    run = folder / f"{bench}_{corner}"
    (run / "spec" / bench / corner).mkdir(parents=True)
    (run / "spec" / bench / corner / "run.log").write_text(text)
    (folder / f"{bench}_{corner}.log").write_text(log)


def test_crossings_table_and_missed_rows(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "CROSSING_FIGURES", {"dnl": ["dnl_lsb"]})
    monkeypatch.setattr(records, "CROSSING_CORNERS", {"a": "first", "b": "second"})
    write_run(tmp_path, "dnl", "a", "dnl_lsb = 0.02\n", "row dnl, met on the schematic\n")
    write_run(tmp_path, "dnl", "b", "dnl_lsb = 0.31\n", "row dnl, missed on the schematic\n")
    text = records.crossings(tmp_path)
    assert "0.02" in text and "0.31" in text
    assert "- dnl: row dnl at b" in text
    assert "row dnl at a" not in text


def test_crossings_garbled_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "CROSSING_FIGURES", {"dnl": ["dnl_lsb"]})
    monkeypatch.setattr(records, "CROSSING_CORNERS", {"a": "first"})
    write_run(tmp_path, "dnl", "a", "dnl_lsb = garbled\n")
    with pytest.raises(records.RecordError):
        records.crossings(tmp_path)


def test_crossings_list_a_run_that_stopped_with_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "CROSSING_FIGURES", {"dnl": ["dnl_lsb"]})
    monkeypatch.setattr(records, "CROSSING_CORNERS", {"a": "first", "b": "second"})
    write_run(tmp_path, "dnl", "a", "dnl_lsb = 0.02\n", "row dnl, met on the schematic\n")
    write_run(tmp_path, "dnl", "b", "error: measure t_out out of interval\n",
              "row dnl, not measured: 1 of 1 runs gave no value\n")
    text = records.crossings(tmp_path)
    assert "- dnl at b: error: measure t_out out of interval" in text
    assert "failed" in text and "0.02" in text
    assert "- dnl: row dnl at b" in text


def test_r16_needs_every_run(tmp_path):
    for case in ("dnl_without", "dnl_with", "phase_without"):
        bench = case.split("_")[0]
        (tmp_path / case / "spec" / bench / "tt").mkdir(parents=True)
        (tmp_path / case / "spec" / bench / "tt" / "run.log").write_text(
            "dnl_lsb = 0.02\ncarry_dnl_lsb = 0.01\nrms_phase_deg = 0.8\nrms_gain_db = 0.2\ngain_db = 0.5\n")
    (tmp_path / "feeds.txt").write_text("xi_p 4.38 4.89\n")
    with pytest.raises(records.RecordError):
        records.r16(tmp_path)


def write_sample(folder, corner, seed, text, run_name=None):
    run = folder / (run_name or corner) / "spec" / "model" / f"{corner}_sample_{seed}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


CONVERGED = ("cal_done = 1\ncal_error = 0\ntrim_rs1_code = 7\ntrim_rc_code = 9\n"
             "cal_phase_deg = 0.4\ncal_gain_db = 0.1\ncal_clocks = 174\n")
NOT_CONVERGED = "cal_done = 0\ncal_error = 1\ntrim_rs1_code = 0\ntrim_rc_code = 0\n"


def test_calcross_counts_a_cal_error_as_a_failure_and_names_corners_not_run(tmp_path):
    write_sample(tmp_path, "ss_cold_lowres", 1, CONVERGED)
    write_sample(tmp_path, "ss_cold_lowres", 2, NOT_CONVERGED)
    text = records.calcross(tmp_path, "abc1234")
    row = next(line for line in text.splitlines() if line.startswith("ss_cold_lowres"))
    assert row.split()[:3] == ["ss_cold_lowres", "2", "1"]
    assert row.split()[6] == "1"
    assert "- ss_cold_lowres, sample 2 at RS1 0, RC 0: cal_done 0, cal_error 1" in text
    assert "No runs at ss_hot_highres" in text and "coil_high_ss_cold_lowres" in text
    assert text.startswith("Calibration at the crossings\n")


def test_cal_without_any_corner_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.cal(tmp_path)


def test_cal_reads_a_run_of_several_corners_and_refuses_a_sample_run_twice(tmp_path):
    write_sample(tmp_path, "ss_hot_highres", 1, CONVERGED, run_name="run")
    write_sample(tmp_path, "ff_hot_lowv", 1, CONVERGED, run_name="run")
    text = records.calcross(tmp_path)
    assert any(line.startswith("ss_hot_highres  1") for line in text.splitlines())
    assert any(line.startswith("ff_hot_lowv") for line in text.splitlines())
    write_sample(tmp_path, "ff_hot_lowv", 1, CONVERGED, run_name="again")
    with pytest.raises(records.RecordError):
        records.calcross(tmp_path)


def test_cal_lists_the_asked_samples_that_have_no_run(tmp_path):
    for seed in (1, 2, 4):
        write_sample(tmp_path, "tt", seed, CONVERGED)
    text = records.cal(tmp_path, "abc1234", asked=6)
    row = next(line for line in text.splitlines() if line.startswith("tt "))
    assert row.split()[:4] == ["tt", "3", "of", "6"]
    assert "- tt: samples 3, 5-6" in text
    assert "- No runs at ss_hot, ss_cold, ff_cold." in text


def test_cal_without_asked_samples_lists_only_corners_not_run(tmp_path):
    write_sample(tmp_path, "tt", 2, CONVERGED)
    text = records.cal(tmp_path)
    assert "samples" not in text.split("Not run")[1]
