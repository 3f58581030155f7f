import math

import pytest

from fundelaythermometer import bench, jitter


def run_log(*solvers):
    return "".join("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
                   f"Using {solver} as Direct Linear Solver\n" for solver in solvers)


SPARSE_RUN = run_log("SPARSE 1.3", "SPARSE 1.3", "SPARSE 1.3")
KLU_NOISE_RUN = run_log("SPARSE 1.3", "KLU", "SPARSE 1.3")

FIGURES = """sense_edge_jitter_fs = 150
sense_delay_rise_ps = 160
sense_delay_fall_ps = 170
sense_band_slope = 1.8
tdc_edge_jitter_fs = 45
tdc_delay_rise_ps = 80
tdc_delay_fall_ps = 82
tdc_band_slope = 2.0
"""


# RING SHAPE

def test_sense_ring_lap_passes_every_stage_twice():
    assert jitter.sense_edges_per_lap() == 30


def test_tdc_period_is_sixty_four_lsb():
    assert jitter.tdc_edges_per_period() == 64


def test_block_without_stages_fails():
    with pytest.raises(bench.BenchError):
        jitter.ring_stages(".subckt empty a\n.ends\n", "xstage")


# ACCUMULATION

def test_width_variance_known_answer():
    assert jitter.width_variance(128, 30, 100e-15) == pytest.approx(3.84e-23)


def test_tdc_variance_known_answer():
    assert jitter.tdc_variance(7.4e-9, 74e-12, 50e-15) == pytest.approx(2.5e-25)


def test_code_noise_adds_width_and_tdc_in_quadrature():
    # 900 sensing edges of 100 fs give 3 ps, 1600 TDC edges of 100 fs give 4 ps
    noise = jitter.code_noise_lsb(36, 100e-15, 100e-15, 64e-9, 40e-12, 50e-12, edges_per_lap=25)
    assert noise == pytest.approx(0.1)


def test_code_noise_takes_the_lap_from_the_sense_ring():
    noise = jitter.code_noise_lsb(128, 150e-15, 0.0, 600e-9, 75e-12, 75e-12)
    assert noise == pytest.approx(math.sqrt(128 * 30) * 150e-15 / 75e-12)


@pytest.mark.parametrize("arguments", [
    (0, 100e-15, 50e-15, 600e-9, 75e-12, 75e-12),
    (128, -1e-15, 50e-15, 600e-9, 75e-12, 75e-12),
    (128, 100e-15, 50e-15, 0.0, 75e-12, 75e-12),
    (128, 100e-15, 50e-15, 600e-9, 0.0, 75e-12),
    (128, 100e-15, 50e-15, 600e-9, 75e-12, 0.0),
])
def test_code_noise_refuses_impossible_inputs(arguments):
    with pytest.raises(bench.BenchError):
        jitter.code_noise_lsb(*arguments, edges_per_lap=30)


# SOLVER

def test_sparse_run_passes():
    assert jitter.solver_is_sparse(SPARSE_RUN, "noise_sense")


def test_klu_run_fails():
    with pytest.raises(bench.BenchError, match="KLU"):
        jitter.solver_is_sparse(KLU_NOISE_RUN, "noise_sense")


def test_run_without_solver_lines_fails():
    log = "\n".join(line for line in SPARSE_RUN.splitlines() if not line.startswith("Using"))
    with pytest.raises(bench.BenchError):
        jitter.solver_is_sparse(log, "noise_tdc")


def test_stage_jitter_rejects_a_deck_that_ran_with_klu(monkeypatch, tmp_path):
    wiring = {"sense_wire": 8e-15, "tdc_wire": 13e-15, "tdc_pair_wire": 1.5e-15}
    monkeypatch.setattr(jitter, "ring_wiring", lambda text, root: wiring)
    logs = {"noise_sense": SPARSE_RUN + FIGURES, "noise_tdc": KLU_NOISE_RUN + FIGURES}
    monkeypatch.setattr(bench, "run_decks",
                        lambda decks, folder, minutes, jobs=None: {name: logs[name] for name in decks})
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    with pytest.raises(bench.BenchError, match="noise_tdc ran with KLU"):
        jitter.stage_jitter("header.spice", str(netlist), jitter.ROOT, tmp_path)


def test_stage_jitter_reads_both_decks(monkeypatch, tmp_path):
    wiring = {"sense_wire": 8e-15, "tdc_wire": 13e-15, "tdc_pair_wire": 1.5e-15}
    monkeypatch.setattr(jitter, "ring_wiring", lambda text, root: wiring)
    monkeypatch.setattr(bench, "run_decks",
                        lambda decks, folder, minutes, jobs=None: {name: SPARSE_RUN + FIGURES for name in decks})
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    stages = jitter.stage_jitter("header.spice", str(netlist), jitter.ROOT, tmp_path)
    assert stages["sense_s"] == pytest.approx(150e-15)
    assert stages["tdc_s"] == pytest.approx(45e-15)
    assert stages["tdc_delay_s"] == pytest.approx(81e-12)


# DECKS

def test_sparse_follows_the_header_in_both_decks(monkeypatch, tmp_path):
    monkeypatch.setattr(jitter, "ring_wiring",
                        lambda text, root: {"sense_wire": 8e-15, "tdc_wire": 1.3e-14, "tdc_pair_wire": 1.5e-15})
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    for name, deck in jitter.stage_decks("header.spice", str(netlist)).items():
        lines = deck.splitlines()
        assert lines.index(".include header.spice") < lines.index(".options sparse method=gear reltol=1e-4"), name
        assert ".param sense_wire=8e-15 tdc_wire=1.3e-14 tdc_pair_wire=1.5e-15" in lines, name


# EXTRACTED WIRING

def extracted_netlist(sense_node_f, rail_f, pair_f, latch_f):
    lines = [".subckt sense_ring start stop ref close vdd vss"]
    lines += [f"C{index} node{index} vss {sense_node_f}" for index in range(14)]
    lines += [".ends", ".subckt tdc arm strobe0 strobe1 clka clkb vdd vss"]
    for index in range(32):
        lines += [f"Cp{index} p{index} vss {rail_f - pair_f}", f"Cn{index} n{index} vss {rail_f - pair_f}",
                  f"Cx{index} p{index} n{index} {pair_f}"]
        lines += [f"Cl{index} p{index} vss {latch_f}", f"Cm{index} n{index} vss {latch_f}"]
    lines += [".ends"]
    return "\n".join(lines) + "\n"


def test_wiring_known_answer():
    wiring = jitter.ring_wiring(extracted_netlist(7.9e-15, 13e-15, 1.5e-15, 1.25e-15))
    assert wiring["sense_wire"] == pytest.approx(7.9e-15)
    assert wiring["tdc_wire"] == pytest.approx(13e-15 - 1.5e-15 + 1.25e-15)
    assert wiring["tdc_pair_wire"] == pytest.approx(1.5e-15)


def test_schematic_blocks_have_no_wiring_and_fail():
    text = ".subckt sense_ring start stop ref close vdd vss\n.ends\n.subckt tdc arm\n.ends\n"
    with pytest.raises(bench.BenchError, match="no extracted wiring"):
        jitter.ring_wiring(text)


def test_unreadable_capacitor_fails():
    with pytest.raises(bench.BenchError, match="unreadable"):
        jitter.node_capacitance(".subckt sense_ring a\nC1 node1 vss 7.9fF\n.ends\n", "sense_ring")
