import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from fundelaythermometer import bench

ROOT = Path(__file__).resolve().parent.parent


# FIGURE PARSING

def test_read_figures_takes_the_last_value():
    text = "noise\nraw_code = 12\nconverted = 1\nraw_code = 1.734e+03\n"
    assert bench.read_figures(text, ("raw_code", "converted")) == {"raw_code": 1734.0, "converted": 1.0}


def test_read_figures_missing_name_fails():
    with pytest.raises(bench.BenchError, match="t_conv_ns"):
        bench.read_figures("raw_code = 3\n", ("raw_code", "t_conv_ns"))


def test_read_figures_garbled_line_is_not_a_value():
    with pytest.raises(bench.BenchError):
        bench.read_figures("raw_code = 1.2.3e\n", ("raw_code",))


# DECK ASSEMBLY

def test_deck_gets_header_temperature_supply_and_controller():
    body = "* title\n.include $ROOT/benches/measure.inc\n.model c d_cosim sim_args=[\"$ROOT/build/cosim/convert_top.vvp\"]\n"
    deck = bench.whole_circuit_deck(body, "h.spice", "n.spice", "/project", temp=75, vdd=1.14,
                                    controller="convert_ref_top.vvp")
    lines = deck.splitlines()
    assert lines[:5] == ["* title", ".include h.spice", ".include n.spice", ".temp 75", ".param vdd=1.14"]
    assert ".include /project/benches/measure.inc" in lines
    assert "/project/build/cosim/convert_ref_top.vvp" in deck


def test_deck_without_controller_to_replace_fails():
    with pytest.raises(bench.BenchError):
        bench.whole_circuit_deck("* title\nr1 a 0 1\n", "h", "n", "/p", controller="convert_ref_top.vvp")


def test_deck_without_title_fails():
    with pytest.raises(bench.BenchError):
        bench.whole_circuit_deck("\n.control\n.endc\n", "h", "n", "/p")


# RISE

def test_rise_min_known_answer():
    assert bench.rise_min_lsb({0: 1000, 25: 1100, 50: 1190, 75: 1300, 100: 1420}) == 90


@pytest.mark.parametrize("codes, expected", [
    ({0: 100, 25: 200, 50: 250}, 50),
    ({0: 100, 25: 150, 50: 250}, 50),
])
def test_rise_min_picks_the_smaller_step_in_either_place(codes, expected):
    assert bench.rise_min_lsb(codes) == expected


def test_rise_min_orders_by_temperature_not_by_insertion():
    assert bench.rise_min_lsb({50: 300, 0: 100, 25: 180}) == 80


def test_rise_min_sees_a_falling_code():
    assert bench.rise_min_lsb({0: 500, 25: 480, 50: 520}) == -20


def test_rise_min_needs_two_points():
    with pytest.raises(bench.BenchError):
        bench.rise_min_lsb({25: 1000})


# RESOLUTION

def test_relative_reading_known_answer():
    # a 1 % smaller rise of code / code25 reads 0.75 C low at 100 C
    assert bench.relative_reading_difference(1.1782, 1.18, 75) == pytest.approx(-0.75)
    assert bench.relative_reading_difference(1.18, 1.1782, 75) == pytest.approx(0.7576, abs=1e-4)


def test_relative_reading_below_25c_known_answer():
    # at 0 C a 2 % smaller fall of code / code25 reads 0.5 C high
    assert bench.relative_reading_difference(0.951, 0.95, -25) == pytest.approx(0.5)
    assert bench.relative_reading_difference(0.95, 0.951, -25) == pytest.approx(-0.5102, abs=1e-4)


@pytest.mark.parametrize("reference, span", [(1.0, 75), (0.95, 75), (1.18, -25), (1.18, 0)])
def test_relative_reading_needs_a_rising_reference(reference, span):
    with pytest.raises(bench.BenchError):
        bench.relative_reading_difference(1.1, reference, span)


def test_ideal_code_known_answer():
    # 68 ns in 43.2 ps steps; a width given in ps or an LSB in ns would be off by 1e6
    assert bench.ideal_code(68.0, 43.2) == pytest.approx(1574.07, abs=0.01)


@pytest.mark.parametrize("width, lsb", [(0, 43.0), (68.0, 0), (-1.0, 43.0), (68.0, -43.0)])
def test_ideal_code_rejects_a_missing_edge(width, lsb):
    with pytest.raises(bench.BenchError):
        bench.ideal_code(width, lsb)


def test_c_per_lsb_known_answer():
    assert bench.c_per_lsb(15, 1000, 35, 1080) == pytest.approx(0.25)


def test_c_per_lsb_swapped_temperatures_fail():
    with pytest.raises(bench.BenchError):
        bench.c_per_lsb(35, 1080, 15, 1000)


def test_c_per_lsb_falling_code_fails():
    with pytest.raises(bench.BenchError):
        bench.c_per_lsb(15, 1080, 35, 1000)


def script_module(name):
    path = ROOT / "scripts" / f"{name}.py"
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("corner, points", [(25.0, (15.0, 35.0)), (0.0, (-10.0, 10.0)), (100.0, (90.0, 110.0))])
def test_resolution_points_are_centred_on_the_corner(corner, points):
    assert script_module("resolution").temperatures(corner) == points


def test_width_run_carries_the_core_loads():
    core = (ROOT / "blocks" / "core.spice").read_text()
    ring = (ROOT / "benches" / "sense_ring_run.inc").read_text()
    base = (ROOT / "benches" / "time_base.inc").read_text()
    width = (ROOT / "benches" / "pulse_width.sp").read_text()
    assert ".include $ROOT/benches/time_base.inc" in width
    assert ".include $ROOT/benches/sense_ring_run.inc" in base
    for text in (core, ring):
        assert re.search(r"^xsense_wires launch stop close vss sense_wires$", text, re.M)
    node, value = re.search(r"^cw_sensepulse (\S+) vss (\S+)", core, re.M).groups()
    assert re.search(rf"^cw_sensepulse {node} vss {value}$", base, re.M)
    assert re.search(r"^xref_gate \S+ launch ", core, re.M)
    assert re.search(r"^xref_gate \S+ launch .* ref_gate$", base, re.M)
    assert re.search(r"^xwires en0 ", base, re.M)


# POWER

def test_average_power_known_answer():
    # 12 pC a conversion and 100 nA idle at 1.2 V over 20 us, plus 5 uW of logic
    power = bench.average_power_uw(1.2, 12e-12, 100e-9, 1e-6, 20e-6, 5.0)
    assert power == pytest.approx(1.2 * (12e-12 + 100e-9 * 19e-6) / 20e-6 * 1e6 + 5.0)
    assert power == pytest.approx(5.834, abs=1e-3)


def test_average_power_rejects_a_conversion_longer_than_the_period():
    with pytest.raises(bench.BenchError):
        bench.average_power_uw(1.2, 1e-12, 1e-9, 30e-6, 20e-6, 0.0)


def test_average_power_rejects_negative_charge():
    with pytest.raises(bench.BenchError):
        bench.average_power_uw(1.2, -1e-12, 1e-9, 1e-6, 20e-6, 0.0)


def load_power_total():
    spec = importlib.util.spec_from_file_location("power_total", ROOT / "scripts" / "power_total.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def power_total(tmp_path, monkeypatch, capsys, log, controller_uw=None, vdd="1.2"):
    """Run the power bench's post step on a log, with the controller's flow replaced by a figure."""
    (tmp_path / "run.log").write_text(log)
    module = load_power_total()

    def controller_power(folder):
        if controller_uw is None:
            raise bench.BenchError("controller: the flow stopped before cts")
        return {"gated": {"total_uw": controller_uw, "clock_uw": 1.0}, "ungated": {"total_uw": 40.0}}

    monkeypatch.setattr(module, "controller_power", controller_power)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    try:
        code, error = module.main(), ""
    except bench.BenchError as failure:
        code, error = 1, str(failure)
    return code, capsys.readouterr().out, error


POWER_LOG = "charge_pc = 12\nidle_na = 100\nwindow_ns = 1000\nclock_charge_pc = 0.6\nclock_idle_na = 30\n"


def test_power_total_adds_the_clk_buffer_and_the_controller(tmp_path, monkeypatch, capsys):
    code, output, error = power_total(tmp_path, monkeypatch, capsys, POWER_LOG, controller_uw=5.0)
    assert code == 0, error
    figures = bench.read_figures(output, ("core_uw", "clock_uw", "controller_uw", "average_uw"))
    clock_uw = 1.2 * (0.6e-12 + 30e-9 * 19e-6) / 20e-6 * 1e6
    assert figures["core_uw"] == pytest.approx(0.834, abs=1e-3)
    assert figures["clock_uw"] == pytest.approx(clock_uw, abs=1e-4)
    assert figures["controller_uw"] == pytest.approx(5.0)
    assert figures["average_uw"] == pytest.approx(0.834 + clock_uw + 5.0, abs=1e-3)


def test_power_total_without_the_clk_figures_fails(tmp_path, monkeypatch, capsys):
    log = "charge_pc = 12\nidle_na = 100\nwindow_ns = 1000\n"
    code, output, error = power_total(tmp_path, monkeypatch, capsys, log, controller_uw=5.0)
    assert code == 1
    assert "clock_charge_pc" in error
    assert "average_uw" not in output


def test_power_total_without_the_controller_fails(tmp_path, monkeypatch, capsys):
    code, output, error = power_total(tmp_path, monkeypatch, capsys, POWER_LOG)
    assert code == 1
    assert "clock_uw" in output
    assert "flow stopped" in error
    assert "average_uw" not in output


def test_power_total_only_at_the_row_supply(tmp_path, monkeypatch, capsys):
    code, output, error = power_total(tmp_path, monkeypatch, capsys, POWER_LOG, controller_uw=5.0, vdd="1.08")
    assert code == 1
    assert "1.2 V" in error
    assert "average_uw" not in output


# SUPPLY

def test_supply_known_answer():
    # 0.2 %/K and -1 %/V of ratio give -5 C per volt
    ratio = {"cold": 1 - 0.01, "warm": 1 + 0.01, "low": 1 + 0.0006, "high": 1 - 0.0006}
    assert bench.supply_c_per_v(ratio, 0.12, 10.0) == pytest.approx(-5.0, rel=1e-3)


def test_supply_figure_is_positive_when_the_reading_rises_with_supply():
    rising = {"cold": 0.99, "warm": 1.01, "low": 0.9994, "high": 1.0006}
    falling = {"cold": 0.99, "warm": 1.01, "low": 1.0006, "high": 0.9994}
    assert bench.supply_c_per_v(rising, 0.12, 10.0) == pytest.approx(5.0, rel=1e-3)
    assert bench.supply_c_per_v(falling, 0.12, 10.0) == pytest.approx(-5.0, rel=1e-3)


def test_supply_one_sided_span():
    # a corner at the edge of the range steps 60 mV one way, so the span is half as wide
    ratio = {"cold": 0.99, "warm": 1.01, "low": 1.0, "high": 1.0006}
    assert bench.supply_c_per_v(ratio, 0.06, 10.0) == pytest.approx(5.0, rel=1e-3)


def test_supply_falling_with_temperature_fails():
    with pytest.raises(bench.BenchError):
        bench.supply_c_per_v({"cold": 1.01, "warm": 0.99, "low": 1.0, "high": 1.0}, 0.12, 10.0)


def test_supply_empty_span_fails():
    with pytest.raises(bench.BenchError):
        bench.supply_c_per_v({"cold": 0.99, "warm": 1.01, "low": 1.0, "high": 1.0}, 0.0, 10.0)


def test_supply_missing_point_fails():
    with pytest.raises(KeyError):
        bench.supply_c_per_v({"cold": 0.99, "warm": 1.01, "low": 1.0}, 0.12, 10.0)


def test_supply_points_stay_inside_the_specified_range():
    supply = script_module("supply")
    assert supply.points(1.2, 25.0) == {"low": (1.14, 25.0), "high": (1.26, 25.0),
                                        "cold": (1.2, 20.0), "warm": (1.2, 30.0)}
    assert supply.points(1.08, 25.0)["low"] == (1.08, 25.0)
    assert supply.points(1.08, 25.0)["high"] == (1.14, 25.0)
    assert supply.points(1.32, 25.0)["low"] == (1.26, 25.0)
    assert supply.points(1.32, 25.0)["high"] == (1.32, 25.0)
    with pytest.raises(bench.BenchError):
        supply.points(1.38, 25.0)


# SLOPE RATIO

def test_slope_ratio_known_answer():
    codes = {"fast_25c": 1500, "fast_100c": 1800, "fine_25c": 12000, "fine_100c": 14400}
    assert bench.slope_ratio(codes, (25, 100)) == pytest.approx(8.0)


def test_slope_ratio_is_fine_over_fast():
    codes = {"fast_25c": 1500, "fast_100c": 1900, "fine_25c": 12000, "fine_100c": 13600}
    assert bench.slope_ratio(codes, (25, 100)) == pytest.approx(4.0)


def test_slope_ratio_falling_code_fails():
    codes = {"fast_25c": 1800, "fast_100c": 1500, "fine_25c": 12000, "fine_100c": 14400}
    with pytest.raises(bench.BenchError):
        bench.slope_ratio(codes, (25, 100))


# COMMAND SET-UP

def test_corner_files_needs_the_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    with pytest.raises(bench.BenchError):
        bench.corner_files("build/x")


def test_corner_files_takes_the_run_folder(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", "/runs/typical")
    _, header, netlist, folder = bench.corner_files("build/x")
    assert (header, netlist, str(folder)) == ("header.spice", "cells.spice", "/runs/typical")


def test_run_command_turns_an_error_into_exit_1(capsys):
    def failing():
        raise bench.BenchError("no figure")
    with pytest.raises(SystemExit) as stop:
        bench.run_command(failing, "sweep")
    assert stop.value.code == 1
    assert "sweep: no figure" in capsys.readouterr().err


# DECK RUNS

def test_run_deck_gives_ngspice_the_project_root(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text('#!/bin/sh\necho "root = $ROOT"\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.chdir(tmp_path)
    log = bench.run_deck("* title\n", tmp_path / "runs", "deck", minutes=1)
    assert f"root = {tmp_path}" in log


def test_run_deck_failure_is_an_error(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text("#!/bin/sh\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    with pytest.raises(bench.BenchError, match="exited with 1"):
        bench.run_deck("* title\n", tmp_path / "runs", "deck", minutes=1)


def test_converted_codes_reads_each_run():
    logs = {"convert_15c": "converted = 1\nraw_code = 1460\n", "convert_35c": "converted = 1\nraw_code = 1540\n"}
    assert bench.converted_codes(logs) == {"convert_15c": 1460, "convert_35c": 1540}


def test_converted_codes_rejects_a_run_that_did_not_convert():
    with pytest.raises(bench.BenchError, match="convert_35c"):
        bench.converted_codes({"convert_35c": "converted = 0\nraw_code = 0\n"})
