import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import cpu_monitor  # noqa: E402


def test_bench_from_a_deck_and_a_command_folder():
    deck = "clone/ ngspice -b clone/build/signoff/thermometer/spec/dnl/typical_sample_2/run.sp"
    command = "/ci/main/build/signoff/thermometer/spec/resolution/typical/ ngspice -b width_15c.sp"
    assert cpu_monitor.bench_of("ngspice", deck) == "dnl"
    assert cpu_monitor.bench_of("ngspice", command) == "resolution"


def test_model_block_runs_of_the_sweep():
    folder = "/x/build/signoff/thermometer/spec/sweep/slow/"
    assert cpu_monitor.bench_of("ngspice", f"{folder} ngspice -b lsb_100c.sp") == "sweep (model block runs)"
    assert cpu_monitor.bench_of("ngspice", f"{folder} ngspice -b convert_100c.sp") == "sweep"


def test_bench_of_another_configuration_and_elsewhere():
    block = "/ci/main/build/signoff/tdc_ring/spec/ring/tt/ ngspice -b run.sp"
    assert cpu_monitor.bench_of("ngspice", block) == "tdc_ring (ring)"
    assert cpu_monitor.bench_of("klayout", "elsewhere/ klayout -b") == "other klayout"


def test_table_sums_by_bench_largest_first():
    seen = {
        (1, "a"): ("ngspice", 120.0, "/r/build/signoff/thermometer/spec/convert/slow/ ngspice"),
        (2, "b"): ("ngspice", 60.0, "/r/build/signoff/thermometer/spec/dnl/typical/ ngspice"),
        (3, "c"): ("ngspice", 240.0, "/r/build/signoff/thermometer/spec/dnl/fast/ ngspice"),
        (4, "d"): ("klayout", 30.0, "/r/build/signoff/tdc_ring/spec/ x"),
    }
    lines = cpu_monitor.table(seen).splitlines()
    assert lines[2] == "| dnl | 2 | 5.0 |"
    assert lines[3] == "| convert | 1 | 2.0 |"
    assert lines[-1] == "| total | 3 | 7.5 |"
    assert cpu_monitor.table(dict(reversed(list(seen.items())))).splitlines() == lines


def test_read_process_of_this_process_and_of_a_gone_one():
    name, cpu, where = cpu_monitor.read_process(os.getpid())
    assert name.startswith("python") and cpu > 0 and os.getcwd() in where
    assert cpu_monitor.read_process(2 ** 22 + 7) is None


def test_the_flow_tools_are_counted():
    assert {"yosys", "yosys-abc", "openroad.bin"} <= cpu_monitor.TOOLS
    folder = "/ci/main/build/signoff/thermometer/spec/flow/typical/orfs/"
    assert cpu_monitor.bench_of("openroad.bin", f"{folder} openroad.bin -exit route.tcl") == "flow"
