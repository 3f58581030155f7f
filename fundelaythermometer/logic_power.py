"""The controller through the kit's stock OpenROAD flow, and its power on the 50 kS/s fast-mode workload."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from .bench import BenchError
from .decode import core_state

ROOT = Path(__file__).resolve().parent.parent
FLOW_DESIGN = ROOT / "flow" / "controller"
FLOW_CONFIG = FLOW_DESIGN / "config.mk"
WORKLOAD = FLOW_DESIGN / "workload.sv"
SDC = FLOW_DESIGN / "constraint.sdc"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
KIT_MODELS = [KIT / "verilog" / "sg13g2_stdcell.v", KIT / "verilog" / "sg13g2_udp.v"]
TYPICAL_LIBERTY = KIT / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"

CLOCK_PERIOD_NS = 100.0
PERIOD_NS = 20_000  # 50 kS/s
PERIODS = 4
WORD_SLOTS = 16     # CONVERSIONS of the workload bench

# CONVERSIONS OF THE WORKLOAD
# At tt, 1.2 V, 25 C: the fast code25 and its time from make corners MODE=fast, a reference code
# between the class bounds, and a fine code25 eight times the fast one with the model's fine time.
# The fast codes after them wander by a few LSB, as the reading of a still die does. Times are in
# ns from start to done.
CALIBRATION = ((1215, 77), (1760, 105), (9720, 698))
FAST_CODES = (1215, 1217, 1214, 1216, 1213, 1218, 1215, 1212, 1219, 1216, 1214, 1217, 1215)
FAST_DONE_NS = 77


IFNONE = re.compile(r"\bifnone\s*\([^;]*;")


class PowerError(BenchError):
    pass


def workload_words():
    """Lines of the workload's word table: done time, count_b, count_a and phase in one hex word."""
    conversions = list(CALIBRATION) + [(code, FAST_DONE_NS) for code in FAST_CODES]
    if len(conversions) != WORD_SLOTS:
        raise PowerError(f"the workload bench holds {WORD_SLOTS} conversions, not {len(conversions)}")
    lines = []
    for code, done_ns in conversions:
        phase, count_a, count_b = core_state(code)
        word = (done_ns << 52) | (count_b << 41) | (count_a << 32) | phase
        lines.append(f"{word:016x}")
    return "\n".join(lines) + "\n"


def run(command, folder, log_name, timeout):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise PowerError(f"{command[0]} did not finish in {timeout} s") from None
    (folder / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PowerError(f"{command[0]} failed (exit {result.returncode}), see {folder / log_name}:\n"
                         + (result.stdout + result.stderr)[-2000:])
    return result.stdout


# FLOW
def run_flow(work, target, timeout):
    """Run the stock flow up to target in work; returns the folder of its results."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise PowerError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            raise PowerError(f"{tool} is not on PATH")
    work.mkdir(parents=True, exist_ok=True)
    # ABC stalls where TMPDIR is long, so the flow gets /tmp.
    environment = dict(os.environ, PROJECT_ROOT=str(ROOT), TMPDIR="/tmp")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={FLOW_CONFIG}",
               f"WORK_HOME={work.resolve()}", f"NUM_CORES={os.cpu_count()}", target]
    try:
        result = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise PowerError(f"the flow did not reach {target} in {timeout} s") from None
    (work / f"flow_{target}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PowerError(f"the flow stopped before {target} (exit {result.returncode}), see "
                         f"{work / f'flow_{target}.log'}:\n" + (result.stdout + result.stderr)[-2000:])
    return work / "results" / "ihp-sg13g2" / "controller" / "base"


# WORKLOAD
def simulate(netlist, folder):
    """Gate-level Icarus run of the workload; returns the VCD of the window."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise PowerError(f"{tool} is not on PATH")
    for model in KIT_MODELS:
        if not model.is_file():
            raise PowerError(f"no kit cell model {model}")
    words = folder / "workload_words.hex"
    words.write_text(workload_words())
    # Icarus can't read the scan flops' edge-sensitive ifnone paths, so it gets a run-time copy of the
    # kit's models without them. Every path delay is zero anyway.
    models = []
    for model in KIT_MODELS:
        copy = folder / model.name
        copy.write_text(IFNONE.sub("", model.read_text()))
        models.append(copy)
    compiled = folder / "workload.vvp"
    run(["iverilog", "-g2012", "-o", str(compiled), str(WORKLOAD), str(netlist), *map(str, models)],
        folder, "iverilog.log", 600)
    vcd = folder / "workload.vcd"
    output = run(["vvp", "-n", str(compiled), f"+words={words}", f"+vcd={vcd}", f"+periods={PERIODS}"],
                 folder, "workload.log", 1200)
    if not re.search(r"^workload: \d+ conversions", output, re.MULTILINE) or not vcd.is_file():
        raise PowerError(f"the workload run did not finish its window, see {folder / 'workload.log'}")
    return vcd


# POWER
POWER_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
read_vcd -scope workload/dut {vcd}
puts "GATED"
report_power -digits 6

# UNGATED
# The same registers on a clock that never stops: every pin of the trees behind the two clock gates,
# from the gate's output through the tree's buffers to the registers, toggles twice a clk period.
set tree_pins {{}}
set nets [get_nets -of_objects [get_pins {{clock_gate/GCLK pace.count_gate/GCLK}}]]
while {{[llength $nets] > 0}} {{
  set net [lindex $nets 0]
  set nets [lrange $nets 1 end]
  foreach pin [get_pins -of_objects $net] {{
    lappend tree_pins $pin
    if {{[get_property $pin direction] ne "input"}} {{
      continue
    }}
    set cell [get_cells -of_objects $pin]
    if {{[regexp {{^sg13g2_(buf|inv)_}} [get_property $cell ref_name]]}} {{
      foreach output [get_pins -of_objects $cell -filter "direction==output"] {{
        lappend nets [get_nets -of_objects $output]
      }}
    }}
  }}
}}
puts "TREE_PINS [llength $tree_pins]"
set_power_activity -pins $tree_pins -activity 2 -duty 0.5 -clock clk
puts "UNGATED"
report_power -digits 6
"""

TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.MULTILINE)
CLOCK = re.compile(r"^Clock\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.MULTILINE)


def report_power(odb, vcd, folder, spef, liberty=TYPICAL_LIBERTY):
    """Gated and ungated totals in uW from OpenROAD's report_power on the workload's activity."""
    if not shutil.which("openroad"):
        raise PowerError("openroad is not on PATH")
    for path in (odb, vcd, liberty, spef):
        if not Path(path).is_file():
            raise PowerError(f"no {path}")
    script = folder / "power.tcl"
    script.write_text(POWER_SCRIPT.format(odb=odb, liberty=liberty, sdc=SDC, vcd=vcd, spef=spef))
    output = run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], folder, "power.log", 1200)
    return parse_power(output)


def parse_power(output):
    sections = {}
    for name in ("GATED", "UNGATED"):
        start = output.find(f"\n{name}\n") if not output.startswith(name) else 0
        if start < 0:
            raise PowerError(f"report_power's {name.lower()} section is missing")
        following = output[start + len(name) + 1:]
        match = TOTAL.search(following)
        clock = CLOCK.search(following)
        if not match or not clock:
            raise PowerError(f"no Total or Clock line in report_power's {name.lower()} section")
        try:
            internal, switching, leakage, total = (float(value) for value in match.groups())
            clock_total = float(clock.group(4))
        except ValueError:
            raise PowerError(f"unparsed line in report_power's {name.lower()} section") from None
        sections[name.lower()] = {"internal_uw": internal * 1e6, "switching_uw": switching * 1e6,
                                  "leakage_uw": leakage * 1e6, "total_uw": total * 1e6,
                                  "clock_uw": clock_total * 1e6}
    pins = re.search(r"^TREE_PINS (\d+)", output, re.MULTILINE)
    if not pins or int(pins.group(1)) == 0:
        raise PowerError("no pin of the gated clock tree was found for the ungated figure")
    sections["tree_pins"] = int(pins.group(1))
    return sections


def routed_power(results, folder):
    """The routed controller of a finished flow on the workload, with its own parasitics."""
    vcd = simulate(results / "6_final.v", folder)
    return report_power(results / "6_final.odb", vcd, folder, spef=results / "6_final.spef")


def print_power(power):
    print(f"controller_uw = {power['gated']['total_uw']:.4f}")
    print(f"controller_clock_uw = {power['gated']['clock_uw']:.4f}")
    print(f"controller_ungated_uw = {power['ungated']['total_uw']:.4f}")
