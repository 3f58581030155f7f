import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIMULATING_TARGETS = ["typical", "corners", "mc", "mc_fine", "freeze", "dnl_step", "slope", "convergence", "crossings", "model",
                      "calibration"]
REMAKE = re.compile(r"Must remake target '([^']+)'")


def simulation_inputs():
    """Every build file that the configuration hands to signoff sim."""
    config = tomllib.loads((ROOT / "signoff" / "thermometer.toml").read_text())
    files = set()
    for cell in config["cell"]:
        for key in ("schematic", "layout"):
            if cell.get(key, "").startswith("build/"):
                files.add(cell[key])
    for deck in (ROOT / "benches").glob("*.sp"):
        files.update(re.findall(r"\$ROOT/(build/\S+?\.vvp)", deck.read_text()))
    return files


@pytest.fixture(scope="module")
def fresh_clone(tmp_path_factory):
    for tool in ("git", "make"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    clone = tmp_path_factory.mktemp("clone") / "project"
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(clone)], check=True)
    return clone


def test_inputs_are_found():
    inputs = simulation_inputs()
    assert "build/layout/sense_ring.gds" in inputs
    assert "build/layout/sense_ring.spice" in inputs
    assert "build/cosim/convert_top.vvp" in inputs
    assert any(name.startswith("build/cells/") for name in inputs)


@pytest.mark.parametrize("target", SIMULATING_TARGETS)
def test_target_builds_what_it_simulates(fresh_clone, target):
    result = subprocess.run(["make", "-n", "--debug=b", target, "MODE=fast"], cwd=fresh_clone,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    remade = set(REMAKE.findall(result.stdout))
    missing = sorted(simulation_inputs() - remade)
    assert not missing, f"make {target} on a fresh clone does not build: {', '.join(missing)}"
