import math
import re
import resource
import statistics
from pathlib import Path

from fundelaythermometer import bench

ROOT = Path(__file__).resolve().parent.parent
DECKS = {"noise_sense": "benches/noise_sense_stage.sp", "noise_tdc": "benches/noise_tdc_stage.sp"}
FIGURES = {
    "noise_sense": ("sense_edge_jitter_fs", "sense_delay_rise_ps", "sense_delay_fall_ps", "sense_band_slope"),
    "noise_tdc": ("tdc_edge_jitter_fs", "tdc_delay_rise_ps", "tdc_delay_fall_ps", "tdc_band_slope"),
}
ANALYSES = 3  # op, tran, noise
BAND_SLOPE = (1.5, 2.5)  # S_v ~ f^-slope on a capacitive node
SOLVER = re.compile(r"^Using (.+?) as Direct Linear Solver", re.MULTILINE)
ANALYSIS = re.compile(r"^Doing analysis at TEMP", re.MULTILINE)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends", re.MULTILINE | re.DOTALL | re.IGNORECASE)
STAGE = re.compile(r"^(xstage|xcell)(\d+)\s", re.MULTILINE)


# RING SHAPE

def ring_stages(block_text, prefix):
    """Number of instances named PREFIX<n> in a block's netlist."""
    count = sum(1 for match in STAGE.finditer(block_text) if match.group(1) == prefix)
    if count == 0:
        raise bench.BenchError(f"no {prefix}<n> instance in the block")
    return count


def sense_edges_per_lap(root=ROOT):
    """Stage edges in one lap of the sensing ring.

    The lap counter counts one polarity of close, so a lap is one period of the ring, and each stage
    passes one rising and one falling edge in it.
    """
    return 2 * ring_stages((Path(root) / "blocks/sense_ring.spice").read_text(), "xstage")


def tdc_edges_per_period(root=ROOT):
    """Cell transitions in one period of the TDC ring, so the LSB is the period over this count."""
    return 2 * ring_stages((Path(root) / "blocks/tdc.spice").read_text(), "xcell")


# EXTRACTED WIRING

def node_capacitance(netlist_text, block):
    """Capacitance on each node of a block, and between each pair of nodes, from its C lines."""
    bodies = {match.group(1): match.group(0) for match in SUBCIRCUIT.finditer(netlist_text)}
    if block not in bodies:
        raise bench.BenchError(f"the netlist holds no {block}")
    total, pair = {}, {}
    for line in bodies[block].splitlines():
        if line[:1] not in ("c", "C"):
            continue
        fields = line.split()
        if len(fields) < 4:
            raise bench.BenchError(f"unreadable capacitor in {block}: {line!r}")
        try:
            value = float(fields[3])
        except ValueError as error:
            raise bench.BenchError(f"unreadable capacitor in {block}: {line!r}") from error
        first, second = fields[1], fields[2]
        total[first] = total.get(first, 0.0) + value
        total[second] = total.get(second, 0.0) + value
        key = tuple(sorted((first, second)))
        pair[key] = pair.get(key, 0.0) + value
    return total, pair


def ring_wiring(netlist_text, root=ROOT):
    """Median extracted wiring of one sensing ring node and one TDC rail, in farads.

    A rail's wiring is its own in the tdc block, its drop to the latch included, less the coupling to
    the other rail of the same cell, which the TDC deck draws as its own capacitor.
    """
    sense, _ = node_capacitance(netlist_text, "sense_ring")
    ring, ring_pairs = node_capacitance(netlist_text, "tdc")

    stages = ring_stages((Path(root) / "blocks/sense_ring.spice").read_text(), "xstage")
    sense_nodes = [f"node{index}" for index in range(1, stages - 1)]
    cells = ring_stages((Path(root) / "blocks/tdc.spice").read_text(), "xcell")
    rails = [(f"p{index}", f"n{index}") for index in range(cells)]

    # A schematic block has no C lines, and a zero wire load would read optimistic.
    if not all(sense.get(node, 0) > 0 for node in sense_nodes):
        raise bench.BenchError("sense_ring carries no extracted wiring on its nodes")
    if not all(ring.get(rail, 0) > 0 for pair in rails for rail in pair):
        raise bench.BenchError("tdc carries no extracted wiring on its rails")

    couplings = [ring_pairs.get(tuple(sorted(pair)), 0.0) for pair in rails]
    own = [ring[rail] - coupling for pair, coupling in zip(rails, couplings) for rail in pair]
    return {
        "sense_wire": statistics.median(sense[node] for node in sense_nodes),
        "tdc_wire": statistics.median(own),
        "tdc_pair_wire": statistics.median(couplings),
    }


# STAGE RUNS

def solver_is_sparse(log, name):
    """KLU breaks .noise, so each of the deck's analyses must report Sparse 1.3."""
    solvers = SOLVER.findall(log)
    analyses = len(ANALYSIS.findall(log))
    if analyses != ANALYSES or len(solvers) != analyses:
        raise bench.BenchError(f"{name}: {analyses} analyses and {len(solvers)} solver lines, not {ANALYSES}")
    others = sorted(set(solver for solver in solvers if not solver.startswith("SPARSE")))
    if others:
        raise bench.BenchError(f"{name} ran with {', '.join(others)}, which breaks .noise")
    return True


def stage_decks(header, netlist, root=ROOT):
    """Both noise decks for one corner, with the ring's extracted wiring as parameters."""
    wiring = ring_wiring(Path(netlist).read_text(), root)
    settings = ".param " + " ".join(f"{name}={value:.6g}" for name, value in wiring.items())
    decks = {}
    for name, path in DECKS.items():
        title, body = (Path(root) / path).read_text().split("\n", 1)
        decks[name] = bench.whole_circuit_deck(f"{title}\n{settings}\n{body}", header, netlist, root)
    return decks


def stage_jitter(header, netlist, root, folder, minutes=2):
    """Per-edge white-noise jitter of one sensing stage and one TDC cell, in seconds.

    The decks run one after the other, so that each one's CPU is the rise of the children's rusage.
    That counts every child the process reaps meanwhile, so no other run may be in flight.
    """
    decks = stage_decks(header, netlist, root)
    logs, cpu = {}, {}
    for name, text in decks.items():
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        logs.update(bench.run_decks({name: text}, folder, minutes, jobs=1))
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    figures = {}
    for name, log in logs.items():
        solver_is_sparse(log, name)
        figures.update(bench.read_figures(log, FIGURES[name]))
    for name in ("sense_band_slope", "tdc_band_slope"):
        if not BAND_SLOPE[0] <= figures[name] <= BAND_SLOPE[1]:
            raise bench.BenchError(f"{name} = {figures[name]:.3g}: the band is not on a capacitive node")

    return {
        "sense_s": figures["sense_edge_jitter_fs"] * 1e-15,
        "tdc_s": figures["tdc_edge_jitter_fs"] * 1e-15,
        "sense_delay_s": (figures["sense_delay_rise_ps"] + figures["sense_delay_fall_ps"]) / 2 * 1e-12,
        "tdc_delay_s": (figures["tdc_delay_rise_ps"] + figures["tdc_delay_fall_ps"]) / 2 * 1e-12,
        "sense_cpu_s": cpu["noise_sense"],
        "tdc_cpu_s": cpu["noise_tdc"],
        "cpu_s": sum(cpu.values()),
    }


# ACCUMULATION
# Every edge's white noise is independent of the others, so variances add over the edges. Flicker
# noise is left out: it correlates the edges of one conversion and is not in these figures.

def width_variance(laps, edges_per_lap, sense_edge_s):
    """sigma_W^2 over N laps of the sensing ring."""
    if laps <= 0 or edges_per_lap <= 0 or sense_edge_s < 0:
        raise bench.BenchError("laps and edges per lap must be positive, and the jitter not negative")
    return laps * edges_per_lap * sense_edge_s ** 2


def tdc_variance(width_s, tdc_stage_s, tdc_edge_s):
    """sigma_TDC^2 of the TDC ring running for W, one edge per stage delay."""
    if width_s <= 0 or tdc_stage_s <= 0 or tdc_edge_s < 0:
        raise bench.BenchError("W and the stage delay must be positive, and the jitter not negative")
    return width_s / tdc_stage_s * tdc_edge_s ** 2


def code_noise_lsb(laps, sense_edge_s, tdc_edge_s, width_s, tdc_stage_s, t_lsb_s, edges_per_lap=None):
    """rms code noise in LSB, sqrt(sigma_W^2 + sigma_TDC^2) / t_lsb, from white noise alone."""
    if t_lsb_s <= 0:
        raise bench.BenchError("the LSB must be positive")
    if edges_per_lap is None:
        edges_per_lap = sense_edges_per_lap()
    variance = width_variance(laps, edges_per_lap, sense_edge_s) + tdc_variance(width_s, tdc_stage_s, tdc_edge_s)
    return math.sqrt(variance) / t_lsb_s
