import math
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from fundelaythermometer import layout_rules

ROOT = Path(__file__).resolve().parent.parent

# SG13G2 layer and datatype, written out here to cross-check the numbers read from the kit
ACTIV = (1, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, shapes, top="TOP"):
    """A flat layout of boxes given in um as {layer: [(left, bottom, right, top), ...]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, boxes in shapes.items():
        index = layout.layer(*layer)
        for box in boxes:
            cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(left, bottom=0.0, width=1.0, height=2.0):
    box = (left, bottom, left + width, bottom + height)
    return {ACTIV: [box], PSD: [box]}


def nplus(left, bottom=0.0, width=2.0, height=2.0):
    box = (left, bottom, left + width, bottom + height)
    return {ACTIV: [box], NSD: [box]}


def join(*parts):
    shapes = {}
    for part in parts:
        for layer, boxes in part.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def lines(layer, *boxes):
    return {layer: list(boxes)}


def measure(tmp_path, shapes, name="block.gds"):
    return layout_rules.measure(write_gds(tmp_path / name, shapes))


# KIT FILES

def test_layers_come_from_the_kit():
    kit = layout_rules.load_kit(layout_rules.kit_folder())
    assert kit.layers["activ"] == ACTIV
    assert kit.layers["psd"] == PSD
    assert kit.layers["nwell"] == NWELL
    assert kit.layers["Metal1"] == METAL1
    assert kit.layers["Metal3"] == METAL3
    assert kit.layers["TopMetal2"] == TOPMETAL2
    assert kit.tie_distance == 20.0


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    gds = write_gds(tmp_path / "block.gds", join(tie(0.0), nplus(5.0)))
    with pytest.raises(layout_rules.RuleError):
        layout_rules.measure(gds)
    assert layout_rules.main([str(gds)]) == 2


# LU.B SUBSTRATE TIES

def test_tie_within_limit_passes(tmp_path):
    result = measure(tmp_path, join(tie(0.0), nplus(14.0)))
    assert result.figures["lu_b_worst_um"] == pytest.approx(15.0, abs=0.002)
    assert result.figures["lu_b_violations"] == 0
    assert result.violations == []


def test_tie_just_beyond_limit_fails(tmp_path):
    result = measure(tmp_path, join(tie(0.0), nplus(19.5)))
    assert result.figures["lu_b_worst_um"] == pytest.approx(20.5, abs=0.002)
    assert result.figures["lu_b_violations"] == 1
    assert result.violations[0].startswith("violation LU.b")


@pytest.mark.parametrize("first, second", [(18.0, 8.0), (8.0, 18.0)])
def test_worst_of_two_areas_is_reported(tmp_path, first, second):
    # the tie spans x = 0 to 1 um, the first area is drawn right of it and the second left of it
    result = measure(tmp_path, join(tie(0.0), nplus(first - 1.0), nplus(-second)))
    assert result.figures["lu_b_nplus_areas"] == 2
    assert result.figures["lu_b_worst_um"] == pytest.approx(18.0, abs=0.002)
    assert result.figures["lu_b_violations"] == 0


def test_distance_above_the_tie(tmp_path):
    result = measure(tmp_path, join(tie(0.0), nplus(0.0, bottom=17.0, width=1.0, height=3.0)))
    assert result.figures["lu_b_worst_um"] == pytest.approx(18.0, abs=0.002)


def test_diagonal_distance_is_euclidean(tmp_path):
    result = measure(tmp_path, join(tie(0.0), nplus(13.0, bottom=14.0, height=1.0)))
    assert result.figures["lu_b_worst_um"] == pytest.approx(math.hypot(14.0, 13.0), abs=0.002)


def test_nplus_inside_nwell_does_not_count(tmp_path):
    well = {NWELL: [(30.0, -2.0, 36.0, 4.0)]}
    result = measure(tmp_path, join(tie(0.0), nplus(14.0), nplus(32.0), well))
    assert result.figures["lu_b_nplus_areas"] == 1
    assert result.figures["lu_b_worst_um"] == pytest.approx(15.0, abs=0.002)
    assert result.violations == []


def test_nplus_without_any_tie_cannot_run(tmp_path):
    with pytest.raises(layout_rules.RuleError, match="no substrate tie"):
        measure(tmp_path, join(nplus(0.0), lines(METAL1, (0.0, 0.0, 2.0, 0.2))))


# WIDE-LINE SPACING

def wide_pair(layer, width, space, length=10.0, neighbour_width=0.2, neighbour_length=None):
    neighbour_length = length if neighbour_length is None else neighbour_length
    return lines(layer, (0.0, 0.0, length, width),
                 (0.0, width + space, neighbour_length, width + space + neighbour_width))


@pytest.mark.parametrize("layer, width, limit", [(METAL1, 0.5, 0.22), (METAL3, 0.5, 0.24)])
def test_space_at_limit_passes(tmp_path, layer, width, limit):
    result = measure(tmp_path, wide_pair(layer, width, limit))
    assert result.figures["wide_space_wide_lines"] == 1
    assert result.figures["wide_space_violations"] == 0


@pytest.mark.parametrize("layer, width, limit, rule", [(METAL1, 0.5, 0.22, "M1.e"), (METAL3, 0.5, 0.24, "M3.e")])
def test_space_just_under_limit_fails(tmp_path, layer, width, limit, rule):
    result = measure(tmp_path, wide_pair(layer, width, limit - 0.01))
    assert result.figures["wide_space_violations"] == 1
    assert result.violations[0].startswith(f"violation {rule}: space {limit - 0.01:.3f}")


@pytest.mark.parametrize("layer, width, space", [(METAL1, 0.3, 0.2), (METAL3, 0.39, 0.22)])
def test_narrow_line_is_exempt(tmp_path, layer, width, space):
    result = measure(tmp_path, wide_pair(layer, width, space))
    assert result.figures["wide_space_wide_lines"] == 0
    assert result.figures["wide_space_violations"] == 0


@pytest.mark.parametrize("run, violations", [(1.0, 0), (1.1, 1)])
def test_short_run_is_exempt(tmp_path, run, violations):
    result = measure(tmp_path, wide_pair(METAL1, 0.5, 0.2, neighbour_length=run))
    assert result.figures["wide_space_violations"] == violations


def test_notch_in_one_polygon_counts(tmp_path):
    u_shape = lines(METAL1, (0.0, 0.0, 0.5, 5.0), (0.0, 0.0, 1.2, 0.2), (0.7, 0.0, 1.2, 5.0))
    result = measure(tmp_path, u_shape)
    assert result.figures["wide_space_violations"] == 1


@pytest.mark.parametrize("space, length, violations", [(0.6, 20.0, 0), (0.59, 20.0, 1), (0.5, 9.5, 0)])
def test_ten_micron_line(tmp_path, space, length, violations):
    result = measure(tmp_path, wide_pair(METAL3, 10.5, space, length=length, neighbour_width=0.5))
    assert result.figures["wide_space_violations"] == violations
    assert all(line.startswith("violation M3.f") for line in result.violations)


@pytest.mark.parametrize("space, length, violations", [(5.0, 60.0, 0), (4.99, 60.0, 1), (4.0, 45.0, 0)])
def test_topmetal2_wide_line(tmp_path, space, length, violations):
    result = measure(tmp_path, wide_pair(TOPMETAL2, 6.0, space, length=length, neighbour_width=2.0))
    assert result.figures["wide_space_violations"] == violations
    assert all(line.startswith("violation TM2.bR") for line in result.violations)



def jogged_pair(layer, width, steps, neighbour_width=0.2, length=10.0):
    """A wide line and one neighbour drawn as abutting boxes, one (space, length) step each."""
    boxes = [(0.0, 0.0, length, width)]
    left = 0.0
    for space, step in steps:
        boxes.append((left, width + space, left + step, width + space + neighbour_width))
        left += step
    return lines(layer, *boxes)


@pytest.mark.parametrize("layer, steps, rule, space, run", [
    (METAL1, [(0.21, 0.9), (0.19, 0.9)], "M1.e", 0.19, 1.8),
    (METAL3, [(0.23, 0.6), (0.22, 0.6)], "M3.e", 0.22, 1.2),
])
def test_jogged_neighbour_counts_over_its_whole_run(tmp_path, layer, steps, rule, space, run):
    result = measure(tmp_path, jogged_pair(layer, 0.5, steps))
    assert result.figures["wide_space_violations"] == 1
    assert result.violations[0].startswith(f"violation {rule}: space {space:.3f}")
    assert f"over a run of {run:.3f} um" in result.violations[0]


def test_jog_out_to_the_limit_ends_the_run(tmp_path):
    result = measure(tmp_path, jogged_pair(METAL1, 0.5, [(0.21, 0.9), (0.22, 0.9)]))
    assert result.figures["wide_space_violations"] == 0


# FILES THAT CAN'T BE MEASURED

def test_missing_file_fails(tmp_path):
    with pytest.raises(layout_rules.RuleError, match="no such file"):
        layout_rules.measure(tmp_path / "absent.gds")
    assert layout_rules.main([str(tmp_path / "absent.gds")]) == 2


def test_random_bytes_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(layout_rules.RuleError):
        layout_rules.measure(garbled)
    assert layout_rules.main([str(garbled)]) == 2


def test_truncated_gds_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", join(tie(0.0), nplus(14.0)))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[:len(whole.read_bytes()) // 2])
    assert layout_rules.main([str(cut)]) == 2


def test_layout_without_measured_layers_fails(tmp_path):
    with pytest.raises(layout_rules.RuleError, match="no Activ and no metal"):
        measure(tmp_path, {(63, 0): [(0.0, 0.0, 1.0, 1.0)]})


def test_layout_without_cells_fails(tmp_path):
    db.Layout().write(str(tmp_path / "empty.gds"))
    with pytest.raises(layout_rules.RuleError, match="found none"):
        layout_rules.measure(tmp_path / "empty.gds")


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.DBox(0.0, 0.0, 1.0, 0.2))
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(layout_rules.RuleError, match="one top cell"):
        layout_rules.measure(tmp_path / "two.gds")


def test_one_bad_file_among_good_ones_fails(tmp_path):
    good = write_gds(tmp_path / "good.gds", join(tie(0.0), nplus(14.0)))
    assert layout_rules.main([str(good)]) == 0
    assert layout_rules.main([str(good), str(tmp_path / "absent.gds")]) == 2


# COMMAND LINE

def test_command_line_prints_figures_and_exit_status(tmp_path):
    good = write_gds(tmp_path / "good.gds", join(tie(0.0), nplus(14.0), wide_pair(METAL1, 0.5, 0.22)))
    bad = write_gds(tmp_path / "bad.gds", join(tie(0.0), nplus(19.5)))
    command = [sys.executable, "-m", "fundelaythermometer.layout_rules"]

    run = subprocess.run(command + [str(good)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    figures = dict(re.findall(r"^(\w+) = ([-0-9.]+)$", run.stdout, re.MULTILINE))
    assert float(figures["lu_b_worst_um"]) == pytest.approx(15.0, abs=0.002)
    assert figures["wide_space_violations"] == "0"

    run = subprocess.run(command + [str(good), str(bad)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 1
    assert "violation LU.b" in run.stdout
