import math
import pathlib
import shutil
import statistics

import numpy as np
import pytest

import datasheet_plots as plots
from datasheet_plots import DataError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
EXTRACTED = "* The cells of bench whole\n* wacod_rfcore, extracted by Magic\n.subckt wacod_rfcore vdd vss\n"
SCHEMATIC = "* The cells of bench comparator\n.subckt wacod_bias vdd vss\n"
OFFSETS_MV = [0.012, -0.031, 0.047, -0.008, 0.021, 0.0, -0.044, 0.035, 0.003, -0.019, 0.026, -0.002]
FIN = 11.5e9


def post_log(rejection, midscale, gain):
    return (f"rejection_db = {rejection}\nmidscale_rejection_db = {midscale}\n"
            f"improvement_db = {rejection - midscale:.4f}\nhd3_rejection_db = 36.1\ngain_db = {gain}\n")


def whole_run(report, name, rejection, midscale, gain):
    folder = report / "spec/whole" / name
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(post_log(rejection, midscale, gain))
    (folder / "cells.spice").write_text(EXTRACTED)
    return folder


def comparator_samples(report, offsets):
    for number, offset in enumerate(offsets, start=1):
        folder = report / "spec/comparator" / f"tt_sample_{number}"
        folder.mkdir(parents=True)
        text = (CASES / "datasheet_comparator_run.log").read_text().replace("offset_mv = -0.021", f"offset_mv = {offset}")
        (folder / "run.log").write_text(text)
        (folder / "cells.spice").write_text(SCHEMATIC)


def out_cal(path, amplitudes, periods=40, points=8000, start=136e-9):
    time = start + np.linspace(0, periods / FIN, points)
    value = sum(amplitude * np.cos(2 * np.pi * order * FIN * time) for order, amplitude in amplitudes.items())
    path.write_text("".join(f" {t:.10e}  {v:.10e} \n" for t, v in zip(time, value)))


@pytest.fixture
def report(tmp_path):
    report = tmp_path / "wacod"
    whole_run(report, "tt_fin_10500000000.0", 55.6229, 45.0058, -5.4852)
    whole_run(report, "tt_fin_11500000000.0", 58.4757, 52.1506, -3.8213)
    whole_run(report, "tt_fin_11500000000.0_sample_2", 59.4783, 52.0, -3.9)
    whole_run(report, "slow_fin_12500000000.0", 49.964, 38.6835, -9.1072)
    comparator_samples(report, OFFSETS_MV)
    return report


# PRINTED FIGURES

def test_whole_runs_read_back_exactly(report):
    runs = plots.whole_runs(report)
    assert set(runs) == {("tt", 10.5e9, None), ("tt", 11.5e9, None), ("tt", 11.5e9, 2), ("slow", 12.5e9, None)}
    assert runs[("slow", 12.5e9, None)]["rejection_db"] == 49.964
    assert runs[("slow", 12.5e9, None)]["midscale_rejection_db"] == 38.6835
    assert runs[("tt", 11.5e9, None)]["gain_db"] == -3.8213
    assert runs[("tt", 11.5e9, 2)]["rejection_db"] == 59.4783
    assert {item["kind"] for item in runs.values()} == {"extracted core"}


def test_case_post_log_reads_back():
    figures = plots.printed(CASES / "datasheet_post.log", ("rejection_db", "midscale_rejection_db", "gain_db"))
    assert figures == {"rejection_db": 55.6229, "midscale_rejection_db": 45.0058, "gain_db": -5.4852}


def test_meas_lines_are_read_as_well():
    figures = plots.printed(CASES / "datasheet_comparator_run.log", ("offset_mv", "strobe"))
    assert figures == {"offset_mv": -0.021, "strobe": 4.505012e-08}


def test_comparator_offsets_in_sample_order(report):
    offsets, kinds = plots.comparator_offsets(report)
    assert [offsets[number] for number in sorted(offsets)] == OFFSETS_MV
    assert kinds == {"schematic"}


# WORST AND 3 SIGMA

def test_three_sigma_same_in_either_order():
    mean = statistics.fmean(OFFSETS_MV)
    sigma = statistics.stdev(OFFSETS_MV)
    forward = plots.three_sigma(OFFSETS_MV)
    backward = plots.three_sigma(list(reversed(OFFSETS_MV)))
    assert forward == pytest.approx(backward, abs=1e-15)
    assert forward == pytest.approx((mean, sigma, mean - 3 * sigma, mean + 3 * sigma), abs=1e-15)


@pytest.mark.parametrize("low, high, worst", [(-0.084049, 0.098849, 0.098849), (-0.098849, 0.084049, -0.098849)])
def test_worst_bound_either_side(low, high, worst):
    assert plots.worst_bound(low, high) == worst


def test_worst_rejection_in_either_order(report):
    runs = plots.whole_runs(report)
    forward = plots.worst_rejection(runs)
    backward = plots.worst_rejection(dict(reversed(list(runs.items()))))
    assert forward == backward == (("slow", 12.5e9, None), 49.964)


def test_one_sample_has_no_sigma():
    with pytest.raises(DataError):
        plots.three_sigma([0.01])


# GARBLED AND MISSING

def test_garbled_post_fails(report):
    shutil.copy(CASES / "datasheet_post_garbled.log", report / "spec/whole/tt_fin_10500000000.0/post.log")
    with pytest.raises(DataError, match="midscale_rejection_db is not a number"):
        plots.whole_runs(report)


def test_missing_post_log_fails(report):
    (report / "spec/whole/tt_fin_10500000000.0/post.log").unlink()
    with pytest.raises(DataError, match="cannot read"):
        plots.whole_runs(report)


def test_missing_figure_fails(report):
    post = report / "spec/whole/slow_fin_12500000000.0/post.log"
    post.write_text("".join(line + "\n" for line in post.read_text().splitlines() if not line.startswith("gain_db")))
    with pytest.raises(DataError, match="no gain_db"):
        plots.whole_runs(report)


@pytest.mark.parametrize("text", ["offset_mv = nan\n", "offset_mv = \n", "offset_mv = 0.01\noffset_mv = 0.02\n"])
def test_bad_offset_fails(report, text):
    (report / "spec/comparator/tt_sample_7/run.log").write_text(text)
    with pytest.raises(DataError):
        plots.comparator_offsets(report)


def test_odd_whole_folder_fails(report):
    (report / "spec/whole/tt_fin_fast").mkdir()
    with pytest.raises(DataError, match="not a <corner>_fin_"):
        plots.whole_runs(report)


def test_main_exits_non_zero_on_garbled_report(report, tmp_path, capsys):
    shutil.copy(CASES / "datasheet_post_garbled.log", report / "spec/whole/tt_fin_11500000000.0/post.log")
    assert plots.main(["--report", str(report), "--run-name", "test", "--out", str(tmp_path / "png")]) == 1
    assert "midscale_rejection_db" in capsys.readouterr().err
    assert not (tmp_path / "png").exists()


# MODEL, SWEEP AND SPECTRUM

def test_no_model_folder_gives_none(report):
    assert plots.search_codes(report) is None


def test_model_trials_read_back(report):
    for corner in ("fast", "tt"):
        folder = report / "spec/model" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "datasheet_model_command.log", folder / "command.log")
    codes = plots.search_codes(report)
    assert list(codes) == ["tt", "fast"]
    assert codes["tt"] == [32, 48, 40, 44, 46, 45, 45]


@pytest.mark.parametrize("old, new", [("trial_3 = 40", "trial_3 = 64"), ("trial_3 = 40", "trial_3 = 40.5"),
                                      ("final_code = 45", "final_code = forty-five"), ("trial_6 = 45\n", "")])
def test_bad_model_trial_fails(report, old, new):
    folder = report / "spec/model/tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text((CASES / "datasheet_model_command.log").read_text().replace(old, new))
    with pytest.raises(DataError):
        plots.search_codes(report)


def sweep_folder(tmp_path, lines):
    folder = tmp_path / "gain_sweep/spec/gain_sweep/tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(line + "\n" for line in lines))
    (folder / "cells.spice").write_text(EXTRACTED)
    return tmp_path / "gain_sweep"


def test_sweep_reads_back(tmp_path):
    sweep = sweep_folder(tmp_path, ["code = 45", "pin_dbm_1 = -9.0000", "gain_db_1 = -3.1234",
                                    "pin_dbm_2 = 3.0000", "gain_db_2 = -6.5000"])
    assert plots.gain_sweep(sweep) == ([(-9.0, -3.1234), (3.0, -6.5)], "extracted core")


@pytest.mark.parametrize("lines", [["pin_dbm_1 = -9", "gain_db_1 = -3", "gain_db_3 = -4", "pin_dbm_3 = 0"],
                                   ["gain_db_1 = -3"], ["code = 45"], ["pin_dbm_1 = -9", "gain_db_1 = x"]])
def test_bad_sweep_fails(tmp_path, lines):
    with pytest.raises(DataError):
        plots.gain_sweep(sweep_folder(tmp_path, lines))


def test_spectrum_in_dbm(tmp_path):
    # 0.1 V peak into 50 ohm is 0.1 mW, -10 dBm
    out_cal(tmp_path / "out_cal.txt", {1: 0.0001, 2: 0.1, 3: 0.001, 4: 0.01})
    powers = plots.output_spectrum(tmp_path, FIN)
    assert powers == pytest.approx({1: -70.0, 2: -10.0, 3: -50.0, 4: -30.0}, abs=1e-3)


def test_spectrum_without_window_fails(tmp_path):
    with pytest.raises(DataError):
        plots.output_spectrum(tmp_path, FIN)
