"""Two SG13G2 layout rules measured on a drawn GDS: the substrate tie distance (LU.b) and the wide-line spacing."""

import functools
import json
import math
import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

LAYER_NAMES = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "Metal1": "Metal1.drawing",
    "Metal2": "Metal2.drawing",
    "Metal3": "Metal3.drawing",
    "Metal4": "Metal4.drawing",
    "Metal5": "Metal5.drawing",
    "TopMetal2": "TopMetal2.drawing",
}

# The kit's DRC deck derives N+ and P+ Activ and the substrate tie with these lines. The measurement
# refuses to run when they are gone, because its own layer arithmetic below would no longer match.
KIT_DERIVATIONS = (
    "pwell_allowed=CHIP.not(pwell_block)",
    "pwell=pwell_allowed.not(nwell_drw)",
    "nactiv=activ_drw.not(psd_drw.join(nsd_block))",
    "pactiv=activ_drw.and(psd_drw)",
    "ptap=pactiv.and(pwell)",
    "nact_fet=nactiv.and(pwell)",
)


class RuleError(RuntimeError):
    pass


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    space: float  # um, the least space allowed
    width: float  # um, the line must be wider than this
    run: float  # um, the parallel run must be longer than this


@dataclass(frozen=True)
class Kit:
    layers: dict
    tie_distance: float
    spacing_rules: tuple


@dataclass
class Result:
    path: str
    top_cell: str = ""
    figures: dict = field(default_factory=dict)
    violations: list = field(default_factory=list)


# KIT FILES

def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
    if not folder.is_dir():
        raise RuleError(f"no KLayout technology of ihp-sg13g2 under {root}")
    return folder


def read_layers(properties_file):
    """GDS layer and datatype of every name in LAYER_NAMES, from the kit's layer properties."""
    try:
        tree = ElementTree.parse(properties_file)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit's layer properties {properties_file}: {error}") from error

    sources = {}
    for entry in tree.getroot().iter("properties"):
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", entry.findtext("source") or "")
        if match and entry.findtext("name"):
            sources[entry.findtext("name")] = (int(match.group(1)), int(match.group(2)))

    missing = [name for name in LAYER_NAMES.values() if name not in sources]
    if missing:
        raise RuleError(f"{properties_file} has no layer " + ", ".join(missing))
    return {key: sources[name] for key, name in LAYER_NAMES.items()}


def read_spacing_rules(values):
    rules = []
    for metal, prefix in [("Metal1", "M1")] + [(f"Metal{n}", "Mn") for n in range(2, 6)]:
        short = "M" + metal[5:]
        for letter in ("e", "f"):
            key = f"{prefix}_{letter}"
            rules.append(SpacingRule(f"{short}.{letter}", metal, values[key], values[key + "_w"], values[key + "_cr"]))
    rules.append(SpacingRule("TM2.bR", "TopMetal2", values["TM2_bR"], values["TM2_bR_w"], values["TM2_bR_cr"]))
    return tuple(rules)


@functools.lru_cache(maxsize=None)
def load_kit(folder):
    folder = Path(folder)
    layers = read_layers(folder / "sg13g2.lyp")

    deck = folder / "drc" / "ihp-sg13g2.drc"
    try:
        text = "".join(deck.read_text().split())
    except OSError as error:
        raise RuleError(f"cannot read the kit's DRC deck: {error}") from error
    changed = [line for line in KIT_DERIVATIONS if line not in text]
    if changed:
        raise RuleError(f"{deck} no longer derives " + ", ".join(changed))

    values_file = folder / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    try:
        values = json.loads(values_file.read_text())["drc_rules"]
        return Kit(layers, float(values["LU_b"]), read_spacing_rules(values))
    except (OSError, ValueError, KeyError) as error:
        raise RuleError(f"cannot read the rule values in {values_file}: {error}") from error


# GDS INPUT

def read_top_cell(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from error

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path}: needs exactly one top cell, found {names}")
    return layout, tops[0]


def flat_region(layout, cell, layer_datatype):
    index = layout.find_layer(*layer_datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# LU.B SUBSTRATE TIES

# N+ Activ outside a well and the substrate tie follow the kit's derivations: N+ is Activ under neither pSD
# nor nSD block, a tie is Activ under pSD, and both count only outside NWell and PWell block. A tie needs no
# contact. The distance is Euclidean, from every point of N+ (gate areas included) to the nearest tie edge.

def disc(radius):
    """A polygon inscribed in a circle of radius in dbu, with a sagitta under half a dbu."""
    if radius < 2:
        return db.Polygon(db.Box(-radius, -radius, radius, radius))

    # a multiple of 8 vertices puts one on each axis, so a tie's straight side grows by exactly radius
    count = 8 * min(512, max(1, math.ceil(math.pi / math.acos(1 - 0.5 / radius) / 8)))
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                       round(radius * math.sin(2 * math.pi * k / count))) for k in range(count)]
    return db.Polygon(points)


def beyond(nplus, ties, radius):
    """The parts of N+ farther than radius (dbu) from every tie."""
    if radius <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(disc(radius))


def farthest_distance(nplus, ties):
    """The smallest radius in dbu that covers all of N+, found by bisection."""
    box = (nplus + ties).bbox()
    near, far = 0, math.ceil(math.hypot(box.width(), box.height())) + 1
    while far - near > 1:
        middle = (near + far) // 2
        if beyond(nplus, ties, middle).is_empty():
            far = middle
        else:
            near = middle
    return far


def measure_ties(layers, dbu, kit, result):
    wells = layers["nwell"] + layers["pwell_block"]
    nplus = (layers["activ"] - (layers["psd"] + layers["nsd_block"]) - wells).merged()
    ties = ((layers["activ"] & layers["psd"]) - wells).merged()

    result.figures["lu_b_nplus_areas"] = nplus.count()
    result.figures["lu_b_ties"] = ties.count()
    if nplus.is_empty():
        result.figures["lu_b_worst_um"] = 0.0
        result.figures["lu_b_violations"] = 0
        return
    if ties.is_empty():
        raise RuleError(f"{result.path}: N+ Activ outside a well but no substrate tie at all")

    worst = farthest_distance(nplus, ties)
    spot = beyond(nplus, ties, worst - 1).bbox().center()
    result.figures["lu_b_worst_um"] = round(worst * dbu, 3)
    result.figures["lu_b_worst_x_um"] = round(spot.x * dbu, 3)
    result.figures["lu_b_worst_y_um"] = round(spot.y * dbu, 3)

    uncovered = beyond(nplus, ties, round(kit.tie_distance / dbu)).merged()
    result.figures["lu_b_violations"] = uncovered.count()
    for polygon in uncovered.each():
        box = polygon.bbox()
        result.violations.append(
            f"violation LU.b: N+ Activ farther than {kit.tie_distance:g} um from a substrate tie in "
            f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


# WIDE-LINE SPACING

# A line is wide where an opening by half the width keeps it, as in the kit's deck. The space is measured
# square to two facing edges (notches of one polygon included). The parts of those facing edges that lie on
# the edge of a wide part are merged along each edge before the run is measured, because a neighbour that
# jogs while staying under the space gives one edge pair for each of its steps, and each alone may be short.

def wide_sides(pair, wide):
    """The parts of both edges of a pair that lie on the edge of a wide part."""
    sides = db.Edges()
    sides.insert(pair.first)
    sides.insert(pair.second)
    return list((sides & wide).each())


def lies_within(piece, run):
    same_direction = piece.dx() * run.dx() + piece.dy() * run.dy() > 0
    return same_direction and run.contains(piece.p1) and run.contains(piece.p2)


def spacing_violations(metal, rule, dbu):
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0, []

    pairs = list(metal.space_check(round(rule.space / dbu), False, db.Region.Projection).each())
    sides = [wide_sides(pair, wide) for pair in pairs]

    # runs beside wide lines, merged over the neighbour's jogs
    facing = db.Edges()
    for pieces in sides:
        for piece in pieces:
            facing.insert(piece)
    least_run = round(rule.run / dbu)
    long_runs = [run for run in facing.merged().each() if run.length() > least_run]

    # one violation per group of pairs joined by a long run
    group = list(range(len(pairs)))

    def root(index):
        while group[index] != index:
            group[index] = group[group[index]]
            index = group[index]
        return index

    run_of_pair = {}
    for run in long_runs:
        members = [index for index, pieces in enumerate(sides) if any(lies_within(piece, run) for piece in pieces)]
        for index in members:
            run_of_pair[index] = max(run_of_pair.get(index, 0), run.length())
            group[root(index)] = root(members[0])

    violations = {}
    for index in run_of_pair:
        violations.setdefault(root(index), []).append(index)

    found = []
    for members in violations.values():
        space = min(pairs[index].distance() for index in members)
        run = max(run_of_pair[index] for index in members)
        box = db.Box()
        for index in members:
            box += pairs[index].bbox()
        center = box.center()
        found.append(
            f"violation {rule.name}: space {space * dbu:.3f} um under {rule.space:g} um beside a "
            f"{rule.layer} line wider than {rule.width:g} um over a run of {run * dbu:.3f} um, "
            f"at ({center.x * dbu:.3f}, {center.y * dbu:.3f}) um")
    return wide.count(), found


def measure_spacing(layers, dbu, kit, result):
    wide_lines = {}
    found = []
    for rule in kit.spacing_rules:
        count, violations = spacing_violations(layers[rule.layer], rule, dbu)
        wide_lines[rule.layer] = max(count, wide_lines.get(rule.layer, 0))
        found += violations

    # wide parts by the narrowest width rule of each layer, to tell a clean result from one with nothing to judge
    result.figures["wide_space_wide_lines"] = sum(wide_lines.values())
    result.figures["wide_space_violations"] = len(found)
    result.violations += found


# MEASUREMENT

def measure(path, kit=None):
    """Both rules on the flattened top cell of one GDS; RuleError when the measurement can't run."""
    kit = kit or load_kit(kit_folder())
    layout, top = read_top_cell(path)
    layers = {key: flat_region(layout, top, layer) for key, layer in kit.layers.items()}
    drawn = ["activ"] + sorted({rule.layer for rule in kit.spacing_rules})
    if all(layers[key].is_empty() for key in drawn):
        raise RuleError(f"{path}: top cell {top.name} holds no Activ and no metal")

    result = Result(str(path), top.name)
    measure_ties(layers, layout.dbu, kit, result)
    measure_spacing(layers, layout.dbu, kit, result)
    return result


def report(result):
    lines = [f"layout_rules: {result.path}, top cell {result.top_cell}"]
    lines += [f"{name} = {value}" for name, value in result.figures.items()]
    lines += result.violations
    return "\n".join(lines)


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("usage: python3 -m fundelaythermometer.layout_rules BLOCK.gds [more.gds ...]", file=sys.stderr)
        return 2

    try:
        kit = load_kit(kit_folder())
    except RuleError as error:
        print(f"layout_rules: error: {error}", file=sys.stderr)
        return 2

    status = 0
    for path in paths:
        try:
            result = measure(path, kit)
        except RuleError as error:
            print(f"layout_rules: error: {error}", file=sys.stderr, flush=True)
            status = 2
            continue
        print(report(result), flush=True)
        if result.violations:
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
