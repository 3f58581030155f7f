import importlib.util
from pathlib import Path

import pytest

from fundelaythermometer import logic_power
from fundelaythermometer.bench import BenchError
from fundelaythermometer.decode import decode

ROOT = Path(__file__).resolve().parent.parent


def load_flow():
    spec = importlib.util.spec_from_file_location("flow", ROOT / "scripts" / "flow.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


POWER_REPORT = """\
Annotated 12880 pin activities.
GATED
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.797910e-05 2.437676e-07 1.124268e-07 1.833529e-05  70.0%
Combinational        3.975394e-07 6.776405e-07 4.598229e-07 1.535003e-06   5.9%
Clock                2.877116e-06 3.425201e-06 2.032366e-08 6.322640e-06  24.1%
------------------------------------------------------------------------
Total                2.125376e-05 4.346610e-06 5.925734e-07 2.619294e-05 100.0%
TREE_PINS 307
UNGATED
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Clock                8.606697e-05 3.532157e-05 8.308776e-08 1.214716e-04  48.3%
------------------------------------------------------------------------
Total                1.464918e-04 2.436178e-05 5.916180e-07 1.714452e-04 100.0%
"""


# POWER REPORT
def test_power_report_both_sections():
    power = logic_power.parse_power(POWER_REPORT)
    assert power["gated"]["total_uw"] == pytest.approx(26.19294)
    assert power["gated"]["clock_uw"] == pytest.approx(6.32264)
    assert power["ungated"]["total_uw"] == pytest.approx(171.4452)
    assert power["tree_pins"] == 307


def test_power_report_without_the_ungated_section_fails():
    with pytest.raises(logic_power.PowerError, match="ungated"):
        logic_power.parse_power(POWER_REPORT[:POWER_REPORT.index("UNGATED")])


def test_power_report_with_an_unparsed_total_fails():
    broken = POWER_REPORT.replace("Total                2.125376e-05", "Total                n/a")
    with pytest.raises(logic_power.PowerError):
        logic_power.parse_power(broken)


def test_power_report_without_the_gated_tree_fails():
    with pytest.raises(logic_power.PowerError, match="gated clock tree"):
        logic_power.parse_power(POWER_REPORT.replace("TREE_PINS 307", "TREE_PINS 0"))


# WORKLOAD
def test_workload_words_decode_to_their_codes():
    lines = logic_power.workload_words().split()
    conversions = list(logic_power.CALIBRATION) + [(code, logic_power.FAST_DONE_NS)
                                                  for code in logic_power.FAST_CODES]
    assert len(lines) == logic_power.WORD_SLOTS == len(conversions)
    for line, (code, done_ns) in zip(lines, conversions):
        word = int(line, 16)
        assert word >> 52 == done_ns
        assert decode(word & 0xffffffff, (word >> 32) & 0x1ff, (word >> 41) & 0x1ff) == (code, False)


# FLOW
def test_route_violations_reads_the_last_count():
    flow = load_flow()
    log = "[INFO DRT-0199]   Number of violations = 2.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.route_violations(log) == 0


def test_route_violations_without_a_count_fails():
    flow = load_flow()
    with pytest.raises(BenchError):
        flow.route_violations("[INFO DRT-0180] Post processing.\n")
