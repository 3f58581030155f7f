import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "sequencer.sv", ROOT / "rtl" / "decoder.sv"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


def run_bench(bench, sources, folder):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    compiled = folder / f"{bench}.vvp"
    subprocess.run(
        ["iverilog", "-g2012", "-o", str(compiled), str(ROOT / "tests" / "logic" / f"{bench}.sv"),
         *map(str, sources)],
        check=True, capture_output=True, text=True,
    )
    result = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    return result


@pytest.mark.parametrize("bench, sources", [
    ("tb_decoder", RTL[1:]),
    ("tb_sequencer", RTL),
])
def test_bench(bench, sources, tmp_path):
    result = run_bench(bench, sources, tmp_path)
    found = SUMMARY.findall(result.stdout)
    assert found, result.stdout + result.stderr
    passed, failed = map(int, found[-1])
    assert result.returncode == 0 and failed == 0, result.stdout
    assert passed > 0


def test_sequencer_reset_leaves_nothing_unknown(tmp_path):
    result = run_bench("tb_sequencer", RTL, tmp_path)
    assert "unknown_outputs = 0" in result.stdout, result.stdout


# D_COSIM
WRAPPERS = {
    "convert_top": [],
    "convert_ref_top": ["-DCONVERT_REF"],
    "convert_fine_top": ["-DCONVERT_FINE"],
}
RESULT = re.compile(r"^(raw_code|converted|error|mode|ref) = (\S+)$", re.MULTILINE)
MEASURE = re.compile(r"^(t_\w+)\s+=\s+(\S+)$", re.MULTILINE)


def run_cosim(folder, wrapper, done_delay="130n", stop="900n", clk_edge="10p"):
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    build = folder / "build" / "cosim"
    build.mkdir(parents=True, exist_ok=True)
    subprocess.run(
        ["iverilog", "-g2012", *WRAPPERS[wrapper], "-o", str(build / f"{wrapper}.vvp"),
         str(ROOT / "benches" / "cosim" / "convert_top.sv"), *map(str, RTL)],
        check=True, capture_output=True, text=True,
    )
    deck = (ROOT / "benches" / "cosim" / "cosim_check.sp").read_text()
    deck = deck.replace("$ROOT/build/cosim/convert_top.vvp", str(build / f"{wrapper}.vvp"))
    deck = deck.replace("rise_delay=130n", f"rise_delay={done_delay}")
    deck = deck.replace("tran 1n 900n", f"tran 1n {stop}")
    deck = deck.replace("pulse(0 1.2 10n 10p 10p 50n 100n)", f"pulse(0 1.2 10n {clk_edge} {clk_edge} 50n 100n)")
    (folder / "check.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    values = {name: float(value) for name, value in RESULT.findall(result.stdout)}
    times = {name: float(value) for name, value in MEASURE.findall(result.stdout)}
    assert len(values) == 5, result.stdout
    return values, times


@pytest.mark.parametrize("wrapper, mode, ref", [
    ("convert_top", 0, 0), ("convert_ref_top", 0, 1), ("convert_fine_top", 1, 0),
])
def test_cosim_conversion(wrapper, mode, ref, tmp_path):
    values, times = run_cosim(tmp_path, wrapper)
    assert values == {"raw_code": 3270, "converted": 1, "error": 0, "mode": mode, "ref": ref}
    # clk rises at 10 ns and every 100 ns after, and done rises 130 ns after start
    assert times["t_arm"] == pytest.approx(10e-9, abs=1e-9)
    assert times["t_start"] == pytest.approx(110e-9, abs=1e-9)
    assert times["t_captured"] == pytest.approx(510e-9, abs=1e-9)
    assert times["t_arm_fall"] == pytest.approx(610e-9, abs=1e-9)
    assert times["t_start_fall"] == pytest.approx(710e-9, abs=1e-9)


def test_cosim_time_out(tmp_path):
    values, times = run_cosim(tmp_path, "convert_top", done_delay="5u", stop="2200n")
    assert values["converted"] == 0 and values["error"] == 1 and values["raw_code"] == 0
    assert times["t_arm_fall"] == pytest.approx(1810e-9, abs=1e-9)


def test_cosim_slow_clk_edge_is_one_edge(tmp_path):
    """A 20 ns clk edge puts time points between the bridge thresholds, where the bridge gives x."""
    values, times = run_cosim(tmp_path, "convert_top", clk_edge="20n")
    assert values["converted"] == 1 and values["raw_code"] == 3270
    assert times["t_start"] - times["t_arm"] == pytest.approx(100e-9, abs=1e-9)


# WHOLE CONTROLLER
BENCH_SCRIPT = ROOT / "scripts" / "logic_bench.py"
FIGURE = re.compile(r"^(failures|unknown_outputs) = (\d+)$", re.MULTILINE)


def load_bench_script():
    spec = importlib.util.spec_from_file_location("logic_bench", BENCH_SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run_bench_script(folder, **environment):
    return subprocess.run([sys.executable, str(BENCH_SCRIPT), "--out", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, timeout=600, env={**os.environ, **environment})


def test_logic_bench_passes(tmp_path):
    result = run_bench_script(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert dict(FIGURE.findall(result.stdout)) == {"failures": "0", "unknown_outputs": "0"}, result.stdout
    assert "committed: cases" in result.stdout and "steep: cases" in result.stdout


def test_logic_bench_fails_without_icarus(tmp_path):
    (tmp_path / "bin").mkdir()
    result = run_bench_script(tmp_path / "run", PATH=str(tmp_path / "bin"))
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)
    assert "iverilog is not on PATH" in result.stderr


def test_logic_bench_fails_without_kit_model(tmp_path):
    result = run_bench_script(tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert not FIGURE.search(result.stdout)


@pytest.mark.parametrize("text, message", [
    ("enable 0\ncalibrate 1423 1330 11384\nconvert fast 1500\nenable 1\n", "needs enable high"),
    ("calibrate 1423 1330 11384\nidle 100\n", "idle needs enable low"),
    ("calibrate 1423 1330 11384\nenable 0\nidle 100\n", "ends with enable high"),
    ("enable 2\ncalibrate 1423 1330 11384\n", "can't read"),
    ("convert fast 1500\n", "begins with a calibrate line"),
    ("calibrate 1423 1330 11384 fast=reset\n", "failed calibration step"),
    ("calibrate 1423 1330 11384\nconvert fast 1500 fine=timeout\n", "belong to a calibrate line"),
])
def test_bad_cases_refused(tmp_path, text, message):
    bench = load_bench_script()
    path = tmp_path / "bad.txt"
    path.write_text(text)
    slopes, ss_below, ff_above, _ = bench.read_include(bench.INCLUDE)
    with pytest.raises(bench.CaseError, match=message):
        bench.expectations(bench.parse_case(path), path.name, slopes, ss_below, ff_above, [])
