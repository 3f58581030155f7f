import shutil
import sys
from pathlib import Path

import matplotlib
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet_runs"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_plots  # noqa: E402

CORNERS = {"typical": "tt", "slow": "ss", "fast": "ff", "sf": "sf", "fs": "fs"}


def copy_case(tmp_path, bench, name, as_name=None):
    target = tmp_path / bench / (as_name or name)
    shutil.copytree(CASES / bench / name, target)
    return target


def test_matplotlib_is_installed():
    assert matplotlib.__version__


# CORNER RUNS
def test_converted_run():
    run = datasheet_plots.read_run(CASES / "convert" / "fast_temp_0.0_vdd_1.08", CORNERS, "raw_code")
    assert (run.corner, run.process, run.vdd, run.temp) == ("fast", "ff", 1.08, 0.0)
    assert run.figures["raw_code"] == 1190 and run.figures["converted"] == 1
    assert run.stopped == ""
    assert run.extracted == ("sense_ring", "tdc")


def test_stopped_run_keeps_its_cause():
    run = datasheet_plots.read_run(CASES / "convert" / "sf_temp_75.0_vdd_1.08", CORNERS, "raw_code")
    assert (run.process, run.vdd, run.temp) == ("sf", 1.08, 75.0)
    assert "Timestep too small" in run.stopped


def test_log_without_code_or_cause_fails(tmp_path):
    folder = copy_case(tmp_path, "convert", "fast_temp_0.0_vdd_1.08")
    (folder / "run.log").write_text("Note: Simulation executed from .control section\n")
    with pytest.raises(datasheet_plots.PlotError, match="no raw_code and no reason"):
        datasheet_plots.read_run(folder, CORNERS, "raw_code")


def test_deck_without_title_fails(tmp_path):
    folder = copy_case(tmp_path, "convert", "fast_temp_0.0_vdd_1.08")
    deck = folder / "run.sp"
    deck.write_text("* netlist\n" + deck.read_text().split("\n", 1)[1])
    with pytest.raises(datasheet_plots.PlotError, match="names no process"):
        datasheet_plots.read_run(folder, CORNERS, "raw_code")


def test_folder_name_against_deck(tmp_path):
    folder = copy_case(tmp_path, "convert", "fast_temp_0.0_vdd_1.08", "slow_temp_0.0_vdd_1.08")
    with pytest.raises(datasheet_plots.PlotError, match="corner slow is ss"):
        datasheet_plots.read_run(folder, CORNERS, "raw_code")
    folder = copy_case(tmp_path, "convert", "fast_temp_0.0_vdd_1.08", "fast_temp_25.0_vdd_1.08")
    with pytest.raises(datasheet_plots.PlotError, match="folder name disagrees"):
        datasheet_plots.read_run(folder, CORNERS, "raw_code")


def test_garbled_figure_fails(tmp_path):
    folder = copy_case(tmp_path, "convert", "fast_temp_0.0_vdd_1.08")
    log = folder / "run.log"
    log.write_text(log.read_text().replace("1.1900000000e+03", "1.19.0e+03"))
    with pytest.raises(datasheet_plots.PlotError, match="unreadable figure line"):
        datasheet_plots.read_run(folder, CORNERS, "raw_code")


def test_corner_runs_need_the_whole_grid():
    with pytest.raises(datasheet_plots.PlotError, match="has no run at tt 1.08 V 0 C"):
        datasheet_plots.corner_codes(CASES / "convert", CORNERS)


# DNL RUNS
def test_dnl_sample_matches_its_log():
    samples, nominal, runs = datasheet_plots.dnl_samples(CASES / "dnl", CORNERS)
    assert list(samples) == [13]
    assert len(samples[13]) == 64
    assert abs(samples[13]).max() == pytest.approx(0.16260571527, abs=1e-4)
    assert nominal is None
    assert datasheet_plots.design_kind(runs) == "extracted (tdc)"


def test_dnl_sample_against_another_worst_bin_fails(tmp_path):
    folder = copy_case(tmp_path, "dnl", "typical_sample_13", "typical_sample_1")
    log = folder / "run.log"
    log.write_text(log.read_text().replace("worst_lsb = 1.6260571527e-01", "worst_lsb = 1.7e-01"))
    with pytest.raises(datasheet_plots.PlotError, match="worst bin"):
        datasheet_plots.dnl_samples(tmp_path / "dnl", CORNERS)


def test_dnl_plot_size(tmp_path):
    samples, nominal, _ = datasheet_plots.dnl_samples(CASES / "dnl", CORNERS)
    path = tmp_path / "tdc_dnl.png"
    datasheet_plots.plot_dnl(samples, nominal, path, 0.6, "case")
    with datasheet_plots.Image.open(path) as picture:
        assert picture.size[0] <= 640 and picture.size[1] <= 400
