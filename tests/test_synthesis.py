import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / name for name in
       ("controller.sv", "calibration.sv", "timer.sv", "sequencer.sv", "decoder.sv")]
LIBERTY = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
           / "sg13g2_stdcell_typ_1p20V_25C.lib")

# Registers allowed on the free clk, by their flattened names
FREE_RUNNING = {"state", "valid", "pace.prescale", "pace.period_fine", "sequence_control.state",
                "sequence_control.arm", "sequence_control.start", "sequence_control.done_sync"}
LATCH = re.compile(r"latch", re.IGNORECASE)
FLOP = re.compile(r"^\$\w*dff\w*$")


# SYNTHESIS
# slang rejects the edge-sensitive ifnone paths in the kit's cell Verilog, so the clock gate comes in
# as a blackbox from the kit's Liberty.
@pytest.fixture(scope="module")
def synthesis(tmp_path_factory):
    assert shutil.which("yosys"), "yosys is not on PATH"
    assert LIBERTY.is_file(), f"no kit Liberty {LIBERTY}"
    folder = tmp_path_factory.mktemp("synthesis")
    script = folder / "controller.ys"
    script.write_text("\n".join([
        f"read_liberty -lib {LIBERTY}",
        f"read_slang -I {ROOT / 'rtl'} {' '.join(map(str, RTL))} --top controller",
        "hierarchy -check -top controller",
        "proc",
        "flatten",
        "opt_clean",
        f"write_json {folder / 'elaborated.json'}",
        "synth -top controller",
        "check -assert",
        f"write_json {folder / 'synthesised.json'}",
        "stat",
    ]) + "\n")
    result = subprocess.run(["yosys", "-l", str(folder / "yosys.log"), "-q", "-s", str(script)],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    log = (folder / "yosys.log").read_text() if (folder / "yosys.log").is_file() else ""
    assert result.returncode == 0, result.stdout + result.stderr + log[-3000:]
    return folder, log


def load(folder, name):
    return json.loads((folder / name).read_text())["modules"]["controller"]


def test_no_latch(synthesis):
    folder, log = synthesis
    assert "Latch inferred" not in log
    cells = load(folder, "synthesised.json")["cells"].values()
    latches = [cell["type"] for cell in cells if LATCH.search(cell["type"])]
    assert not latches


def test_two_kit_clock_gates(synthesis):
    folder, _ = synthesis
    cells = load(folder, "synthesised.json")["cells"].values()
    assert [cell["type"] for cell in cells if cell["type"].startswith("sg13g2_")] == ["sg13g2_lgcp_1"] * 2


def test_registers_behind_the_gate(synthesis):
    folder, _ = synthesis
    module = load(folder, "elaborated.json")
    names = {}
    for name, net in module["netnames"].items():
        for bit in net["bits"]:
            names.setdefault(bit, set()).add(name)
    clk = module["ports"]["clk"]["bits"][0]
    gates = {name: cell["connections"]["GCLK"][0] for name, cell in module["cells"].items()
             if cell["type"] == "sg13g2_lgcp_1"}
    gated = gates.pop("clock_gate")
    turns = gates.pop("pace.count_gate")
    assert not gates

    free, behind, paced, other = set(), set(), set(), set()
    for cell in module["cells"].values():
        if not FLOP.match(cell["type"]):
            continue
        register = set().union(*(names.get(bit, set()) for bit in cell["connections"]["Q"]))
        clock = cell["connections"]["CLK"][0]
        kind = free if clock == clk else behind if clock == gated else paced if clock == turns else other
        kind.add(frozenset(register))
    assert not other
    assert set().union(*paced) == {"pace.count"}
    assert behind
    assert all(register & FREE_RUNNING for register in free), sorted(map(sorted, free))
    assert set().union(*free) >= FREE_RUNNING
    assert not any(register & FREE_RUNNING for register in behind)
