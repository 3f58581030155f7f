import os
import subprocess
import sys
from pathlib import Path

import pytest

from fundelaythermometer import bench, calibration, model

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_parameters.json"


def straight_parameters(lap_tempco=0.00274, lsb_tempco=0.00037):
    """Lap 4.5 ns and LSB 74 ps at 25 C, straight in temperature, and an offset of 0.5 ns."""
    lap = {temp: 4.5 * (1 + lap_tempco * (temp - 25)) for temp in model.LAP_TEMPERATURES}
    lsb = {temp: 74.0 * (1 + lsb_tempco * (temp - 25)) for temp in model.LSB_TEMPERATURES}
    return model.Parameters(lap, 16 * 4.5 + 0.5, 4.5, 76.0, lsb)


# ARITHMETIC
def test_code_of_known_parameters():
    behaviour = model.Model(straight_parameters())
    assert behaviour.offset_ns == pytest.approx(0.5)
    assert behaviour.width_ns("fast", 25) == pytest.approx(72.5)
    assert behaviour.code("fast", 25) == pytest.approx(72500 / 74)      # 979.73
    assert behaviour.raw_code("fast", 25) == 979
    assert behaviour.raw_code("fine", 25) == 7790                       # 576.5 ns / 74 ps = 7790.5
    assert behaviour.reference_code() == 1351                           # 100 ns / 74 ps = 1351.4


def test_conversion_time_keeps_the_done_offset():
    behaviour = model.Model(straight_parameters())
    # 128 laps of 4.5 ns and 76 - 72 ns from the last lap to done
    assert behaviour.conversion_us("fine", 25) == pytest.approx((576 + 4) / 1e3)


def test_interpolation_passes_the_run_points():
    parameters = straight_parameters()
    parameters.lap_ns[50] *= 1.01
    behaviour = model.Model(parameters)
    for temp, lap in parameters.lap_ns.items():
        assert float(behaviour.lap(temp)) == pytest.approx(lap)


def test_step_of_straight_codes():
    behaviour = model.Model(straight_parameters(lsb_tempco=0))
    # 128 laps rise 128 * 4.5 * 0.00274 ns per C, 0.01578 ns, which is 21.3 LSB of 74 ps
    assert behaviour.c_per_lsb("fine") == pytest.approx(74 / (128 * 4.5 * 0.00274 * 1e3), rel=1e-6)


def test_slope_ratio_is_eight_without_tdc_tempco():
    assert model.Model(straight_parameters(lsb_tempco=0)).slope_ratio() == pytest.approx(8)


def test_falling_code_is_refused():
    behaviour = model.Model(straight_parameters(lap_tempco=-0.001))
    with pytest.raises(model.ModelError):
        behaviour.c_per_lsb("fast")


def test_reading_is_exact_at_25c():
    behaviour = model.Model(straight_parameters())
    cal = model.Calibration.from_include()
    for mode in model.LAPS:
        assert model.errors(behaviour, mode, cal, "TT")[25] == 0


def test_readings_use_the_rtl_integers():
    behaviour = model.Model(straight_parameters())
    slopes = {key: 4300 for key in calibration_keys()}
    cal = model.Calibration(slopes, 1000, 1500)
    code25 = behaviour.raw_code("fast", 25)
    gain = calibration.gain(4300, code25)
    for temp in (0, 24, 26, 100):
        expected = calibration.temp_out(behaviour.raw_code("fast", temp), code25, gain, gain) / 10
        assert model.readings(behaviour, "fast", cal)[temp] == expected


def test_minimax_slope_is_no_worse_than_its_neighbours():
    behaviour = model.Model(straight_parameters())
    code25 = behaviour.raw_code("fast", 25)
    temps = range(25, 101)
    raws = [behaviour.raw_code("fast", temp) for temp in temps]

    def worst(slope):
        gain = calibration.gain(slope, code25)
        return max(abs(calibration.temp_out(raw, code25, gain, gain) - 10 * temp) for raw, temp in zip(raws, temps))

    best = model.minimax_slope(behaviour, "fast", 1)
    assert worst(best) <= min(worst(best - 1), worst(best + 1), worst(best - 20), worst(best + 20))


def calibration_keys():
    return [(process, mode, segment) for process in calibration.CLASSES for mode in calibration.MODES
            for segment in calibration.SEGMENTS]


# BLOCK RUN FIGURES
def test_parameters_from_logs():
    logs = {"lap_0c": "lap_ns = 4.2\n", "lap_100c": "lap_ns = 5.5\n",
            "width_25c": "w_ns = 73.7\nlap_ns = 4.57\ndone_ns = 76.1\n",
            "lsb_0c": "t_lsb_ps = 73.3\n", "lsb_25c": "t_lsb_ps = 73.9\n", "lsb_100c": "t_lsb_ps = 76.0\n"}
    parameters = model.parameters_from_logs(logs)
    assert parameters.lap_ns == {0.0: 4.2, 25.0: 4.57, 100.0: 5.5}
    assert parameters.t_lsb_ps == {0.0: 73.3, 25.0: 73.9, 100.0: 76.0}
    assert (parameters.width_ns, parameters.width_lap_ns, parameters.done_ns) == (73.7, 4.57, 76.1)


def test_block_logs_are_split_from_a_bench():
    logs = {"convert_0c": "a", "reference_25c": "b", "fast_25c": "c", "lap_0c": "d", "width_25c": "e",
            "lsb_100c": "f"}
    assert model.split_block_logs(logs) == {"lap_0c": "d", "width_25c": "e", "lsb_100c": "f"}
    assert sorted(logs) == ["convert_0c", "fast_25c", "reference_25c"]


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError):
        model.parameters_from_logs({"width_25c": "w_ns = 73.7\n", "lsb_25c": "t_lsb_ps = 73.9\n"})


def test_block_decks_name_each_run():
    decks = model.block_decks("header.spice", "cells.spice")
    assert sorted(decks) == ["lap_0c", "lap_100c", "lap_50c", "lap_75c", "lsb_0c", "lsb_100c", "lsb_25c",
                             "width_25c"]
    assert ".temp 75" in decks["lap_75c"]


# RECORDED BLOCK RUNS
def recorded():
    return {key: model.Model(parameters) for key, parameters in model.load_cases(CASES).items()}


def test_recorded_cases_say_what_made_them():
    assert "scripts/calibration_constants.py" in CASES.read_text().split("\n", 3)[1]


@pytest.mark.parametrize("corner", ["typical", "slow", "fast", "sf", "fs"])
def test_fine_to_fast_slope_ratio(corner):
    assert recorded()[corner, 1.2].slope_ratio() == pytest.approx(8, rel=0.003)


@pytest.mark.parametrize("corner", ["sf", "fs"])
@pytest.mark.parametrize("mode", ["fast", "fine"])
def test_skewed_corners_calibrate(corner, mode):
    cal = model.Calibration.from_include()
    found = model.errors(recorded()[corner, 1.2], mode, cal)
    assert max(abs(error) for error in found.values()) <= 3.5


def test_include_is_the_fit_of_the_recorded_runs():
    sys.path.insert(0, str(ROOT / "scripts"))
    import calibration_constants
    cal, _ = calibration_constants.fit(recorded())
    slopes, ss_below, ff_above, _ = calibration.read_include(model.INCLUDE)
    assert (cal.slopes, cal.ss_below, cal.ff_above) == (slopes, ss_below, ff_above)


# COMMAND LINE
def run_model(*args, env=None):
    return subprocess.run([sys.executable, "-m", "fundelaythermometer.model", *args], cwd=ROOT,
                          capture_output=True, text=True, env=env or os.environ.copy())


@pytest.mark.parametrize("args, says", [
    (["--mode", "medium"], "unknown mode"),
    (["--corner", "nokit"], "unknown corner"),
    (["--vdd", "1.5"], "outside 1.08 to 1.32 V"),
    (["--vdd", "1.0"], "outside 1.08 to 1.32 V"),
])
def test_wrong_arguments(args, says):
    result = run_model(*args)
    assert result.returncode != 0
    assert says in result.stderr and len(result.stderr.strip().splitlines()) == 1


def test_no_kit():
    result = run_model("--mode", "fine", env=dict(os.environ, PDK_ROOT="/nonexistent/nokit"))
    assert result.returncode != 0
    assert "no process kit" in result.stderr and len(result.stderr.strip().splitlines()) == 1


def test_no_ngspice(tmp_path):
    (tmp_path / "signoff").symlink_to(subprocess.check_output(["which", "signoff"], text=True).strip())
    result = run_model("--mode", "fine", env=dict(os.environ, PATH=str(tmp_path)))
    assert result.returncode != 0
    assert "ngspice is not on PATH" in result.stderr and len(result.stderr.strip().splitlines()) == 1
