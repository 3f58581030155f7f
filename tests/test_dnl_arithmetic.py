import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = 32
LSB = 40e-12
TRUNK = 1.0e-9
ARRIVAL = 1.1e-9
FIRST_FLIP = 1.2e-9
RAIL = 1.2
READ_DELAY = 300e-12
STROBE_DELAY = 120e-12
FIGURE = re.compile(r"^(worst_lsb|period_ns|t_lsb_ps|skew_ps|tree_ps|freeze_errors|freeze_skipped)\s+=\s+(\S+)$",
                    re.MULTILINE)


def deck_text():
    return (ROOT / "benches" / "dnl.sp").read_text()


# The bench's own measurement text, from its ENABLE EDGES heading to .endc, runs after ideal
# piecewise-linear rails, so the test follows any change to the bench.
def measurement_text():
    deck = deck_text()
    start = deck.index("* ENABLE EDGES")
    end = deck.index(".endc", start)
    return deck[start:end]


def band():
    """The deck's band in seconds at the synthetic LSB, which every synthetic run keeps."""
    deck = deck_text()
    early = float(re.search(r"^let band_early_lsb = (\S+)", deck, re.M).group(1))
    late = float(re.search(r"^let band_late_ps = (\S+)", deck, re.M).group(1))
    return early * LSB, late * 1e-12


def deck_laps():
    return int(re.search(r"^let laps = (\d+)$", deck_text(), re.M).group(1))


def flip_times(widths, skew, count):
    """Time of flips 1..count: widths[f] is the gap from flip f to f + 1 as the latches see it,
    and each cell's rail is late by its enable skew."""
    times, t = {}, FIRST_FLIP
    for flip in range(1, count + 1):
        cell = (flip - 1) % CELLS
        times[flip] = t + skew.get(cell, 0.0)
        t += widths.get(flip, LSB)
    return times


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def freeze_after(flips):
    """A freeze instant just clear of the band after the given number of flips."""
    early, _ = band()
    return FIRST_FLIP + (flips - 1) * LSB + early + 5e-12


class Synthetic:
    """Ideal rails p and n = 1.2 - p that cross at 0.6 V at the flip times, with 1 ps ramps,
    enables that rise at ARRIVAL and fall at the freeze, and a latched word q. skew delays a cell's
    rails and both enable edges; rise_skew and fall_skew delay one enable edge alone."""

    def __init__(self, widths=None, skew=None, last_flip=None, freeze=None, rise_skew=None, fall_skew=None,
                 laps=None):
        self.laps = laps or deck_laps()
        self.skew = skew or {}
        self.rise_skew = rise_skew or {}
        self.fall_skew = fall_skew or {}
        self.freeze = freeze if freeze is not None else freeze_after(150)
        count = last_flip or int((self.freeze - FIRST_FLIP) / LSB) + 40
        self.times = flip_times(widths or {}, self.skew, count)
        self.crossings = {cell: [] for cell in range(CELLS)}
        for flip, t in sorted(self.times.items()):
            cell = (flip - 1) % CELLS
            if t < self.fall(cell):
                self.crossings[cell].append(t)
        self.extra = {}
        self.partial = set()
        self.creeping = set()
        self.word = self.predicted()

    def fall(self, cell):
        return self.freeze + self.skew.get(cell, 0.0) + self.fall_skew.get(cell, 0.0)

    def predicted(self):
        return [(cell + len(self.crossings[cell])) % 2 for cell in range(CELLS)]

    def text(self):
        strobe = self.freeze + STROBE_DELAY
        stop = strobe + READ_DELAY + 100e-12
        lines = ["* ideal rails for the dnl arithmetic", f"vsupply supply 0 {RAIL}",
                 f"vtrunk tdc_enable 0 {pwl([(0, 0), (TRUNK - 1e-12, 0), (TRUNK + 1e-12, RAIL)])}",
                 f"vstrobe strobe 0 {pwl([(0, 0), (strobe - 1e-12, 0), (strobe + 1e-12, RAIL)])}"]
        for cell in range(CELLS):
            arrive = ARRIVAL + self.skew.get(cell, 0.0) + self.rise_skew.get(cell, 0.0)
            fall = self.fall(cell)
            lines.append(f"ven{cell} en{cell} 0 "
                         + pwl([(0, 0), (arrive - 1e-12, 0), (arrive + 1e-12, RAIL), (fall - 1e-12, RAIL),
                                (fall + 1e-12, 0)]))
            level, points = (RAIL if cell % 2 else 0.0), [(0, RAIL if cell % 2 else 0.0)]
            flips = sorted(self.crossings[cell] + self.extra.get(cell, []))
            for index, t in enumerate(flips):
                target = RAIL - level
                if cell in self.partial and index == len(flips) - 1:
                    target = 0.5 * RAIL + (0.2 * RAIL if target > level else -0.2 * RAIL)
                points += [(t - 0.5e-12, level), (t + 0.5e-12, target)]
                level = target
            if cell in self.creeping:
                toward = 0.5 * RAIL + (0.05 * RAIL if level > 0.5 * RAIL else -0.05 * RAIL)
                points += [(fall - 30e-12, level), (fall - 5e-12, toward)]
            lines.append(f"vp{cell} p{cell} 0 {pwl(points)}")
            lines.append(f"bn{cell} n{cell} 0 v = {RAIL} - v(p{cell})")
            lines.append(f"vq{cell} q{cell} 0 {RAIL * self.word[cell]}")
        lines += [".control", f"tran 1p {stop:.4e}",
                  f"let half = {RAIL / 2}", f"let rail = {RAIL}",
                  "meas tran trunk when v(tdc_enable)=$&half rise=1",
                  "meas tran strobe_at when v(strobe)=$&half rise=1",
                  f"let read_at = strobe_at + {READ_DELAY}",
                  f"let laps = {self.laps}",
                  measurement_text(), ".endc", ".end", ""]
        return "\n".join(lines)


def run(tmp_path, synthetic):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "dnl_arithmetic.sp"
    deck.write_text(synthetic.text())
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=600)
    return result.stdout + result.stderr, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


# BINS
def test_equal_bins_read_zero(tmp_path):
    log, figures = run(tmp_path, Synthetic())
    assert figures["worst_lsb"] == pytest.approx(0, abs=1e-3), log
    assert figures["t_lsb_ps"] == pytest.approx(40, abs=0.01)
    assert figures["period_ns"] == pytest.approx(64 * 0.040, abs=1e-4)
    assert figures["skew_ps"] == pytest.approx(0, abs=0.01)
    assert figures["tree_ps"] == pytest.approx(100, abs=0.01)
    assert figures["freeze_errors"] == 0


# Code 5 is the gap from flip 70 to 71 in lap 2 (lap 1 is left out below code 8); code 10 is
# 11 to 12 in lap 1 and 75 to 76 in lap 2. The worst is |width / mean - 1| of the wider or the narrower, whichever is further.
@pytest.mark.parametrize("wide, narrow, expected", [
    (60e-12, 25e-12, 60 / ((62 * 40 + 60 + 25) / 64) - 1),
    (50e-12, 15e-12, 1 - 15 / ((62 * 40 + 50 + 15) / 64)),
])
def test_worst_bin_in_either_direction(tmp_path, wide, narrow, expected):
    widths = {70: wide, 11: narrow, 75: narrow}
    log, figures = run(tmp_path, Synthetic(widths=widths))
    assert figures["worst_lsb"] == pytest.approx(expected, abs=2e-3), log
    assert figures["t_lsb_ps"] == pytest.approx((62 * 40 + (wide + narrow) * 1e12) / 64, abs=0.01)


def test_one_lap_alone_counts_half_on_two_laps(tmp_path):
    log, figures = run(tmp_path, Synthetic(widths={75: 60e-12}, laps=2))
    mean = (63 * 40 + 50) / 64
    assert figures["worst_lsb"] == pytest.approx(50 / mean - 1, abs=2e-3), log


# On one lap, code 10 is the gap from flip 11 to 12 alone, and the second lap's gap is not read.
def test_one_lap_reads_each_code_once(tmp_path):
    log, figures = run(tmp_path, Synthetic(widths={11: 60e-12}, laps=1))
    mean = (63 * 40 + 60) / 64
    assert figures["worst_lsb"] == pytest.approx(60 / mean - 1, abs=2e-3), log
    log, figures = run(tmp_path, Synthetic(widths={75: 60e-12}, laps=1))
    assert figures["worst_lsb"] == pytest.approx(0, abs=1e-3), log


# Codes 0 to 7 are taken from lap 2 alone: code 1 is the gap from flip 2 to 3 in lap 1 and
# from 66 to 67 in lap 2.
def test_start_of_lap_one_is_left_out(tmp_path):
    log, figures = run(tmp_path, Synthetic(widths={2: 60e-12}))
    assert figures["worst_lsb"] == pytest.approx(0, abs=1e-3), log
    log, figures = run(tmp_path, Synthetic(widths={66: 60e-12}))
    mean = (63 * 40 + 60) / 64
    assert figures["worst_lsb"] == pytest.approx(60 / mean - 1, abs=2e-3), log


def test_late_enable_is_taken_off_the_crossings(tmp_path):
    """A cell whose enable and rails are both 15 ps late has bins of the others' width."""
    log, figures = run(tmp_path, Synthetic(skew={7: 15e-12}))
    assert figures["worst_lsb"] == pytest.approx(0, abs=1e-3), log
    assert figures["skew_ps"] == pytest.approx(15, abs=0.01)
    assert figures["tree_ps"] == pytest.approx(100 + 15 / 32, abs=0.01)
    assert figures["freeze_errors"] == 0


# Cell 7 makes flips 8, 40, 72 and 104, so codes 6 and 38 end at its crossings and codes 7 and 39
# start there. The cells freeze on the fall, so a fall 15 ps late takes 15 ps from the first pair
# and gives it to the second.
def test_late_enable_fall_alone_moves_the_bins(tmp_path):
    """Cell 7's enable falls 15 ps late and rises on time: its bins are 25 and 55 ps at a 40 ps LSB."""
    log, figures = run(tmp_path, Synthetic(fall_skew={7: 15e-12}))
    assert figures["worst_lsb"] == pytest.approx(0.375, abs=2e-3), log
    assert figures["t_lsb_ps"] == pytest.approx(40, abs=0.01)
    assert figures["skew_ps"] == pytest.approx(15, abs=0.01)
    assert figures["tree_ps"] == pytest.approx(100, abs=0.01)
    assert figures["freeze_errors"] == 0


def test_late_enable_rise_alone_leaves_the_bins(tmp_path):
    """Cell 7's enable rises 15 ps late and falls on time: every bin stays 40 ps."""
    log, figures = run(tmp_path, Synthetic(rise_skew={7: 15e-12}))
    assert figures["worst_lsb"] == pytest.approx(0, abs=1e-3), log
    assert figures["skew_ps"] == pytest.approx(0, abs=0.01)
    assert figures["tree_ps"] == pytest.approx(100 + 15 / 32, abs=0.01)
    assert figures["freeze_errors"] == 0


@pytest.mark.parametrize("laps", [1, 2])
def test_missing_crossings_fail(tmp_path, laps):
    log, figures = run(tmp_path, Synthetic(last_flip=60, laps=laps))
    assert "dnl failed" in log
    assert "worst_lsb" not in figures


# FREEZE CHECK
def test_known_crossings_give_known_word(tmp_path):
    """After 150 flips, cells 0 to 21 have crossed five times and cells 22 to 31 four times."""
    synthetic = Synthetic(freeze=freeze_after(150))
    assert [len(synthetic.crossings[cell]) for cell in range(CELLS)] == [5] * 22 + [4] * 10
    expected = [(cell + 1) % 2 for cell in range(22)] + [cell % 2 for cell in range(22, 32)]
    assert synthetic.word == expected
    log, figures = run(tmp_path, synthetic)
    assert figures["freeze_errors"] == 0, log
    assert figures["freeze_skipped"] == 0
    assert "worst_lsb" in figures


def test_word_one_flip_on_fails(tmp_path):
    """The word of one more flip (an off-by-one in the count) differs in cell 22 alone."""
    synthetic = Synthetic(freeze=freeze_after(150))
    synthetic.word[22] ^= 1
    log, figures = run(tmp_path, synthetic)
    assert figures["freeze_errors"] == 1, log
    assert "worst_lsb" not in figures


def test_inverted_word_fails(tmp_path):
    """A latch bank that reads every cell the wrong way round (a swapped sign)."""
    synthetic = Synthetic()
    synthetic.word = [1 - bit for bit in synthetic.word]
    log, figures = run(tmp_path, synthetic)
    assert figures["freeze_errors"] == CELLS, log
    assert "worst_lsb" not in figures


def test_wrong_bit_away_from_the_edge_fails(tmp_path):
    synthetic = Synthetic()
    synthetic.word[5] ^= 1
    log, figures = run(tmp_path, synthetic)
    assert figures["freeze_errors"] == 1, log
    assert "worst_lsb" not in figures


def test_crossing_inside_the_band_is_left_out(tmp_path):
    """Cell 22 crosses just after its enable falls and latches the flip: it is left out."""
    _, late = band()
    synthetic = Synthetic(freeze=freeze_after(150))
    synthetic.extra[22] = [synthetic.fall(22) + late / 2]
    synthetic.word[22] ^= 1
    log, figures = run(tmp_path, synthetic)
    assert figures["freeze_skipped"] == 1, log
    assert figures["freeze_errors"] == 0


def test_left_out_cell_away_from_the_edge_fails(tmp_path):
    """Cell 5 flips just after its enable fell, far from the edge at cell 21: it did not freeze."""
    _, late = band()
    synthetic = Synthetic(freeze=freeze_after(150))
    synthetic.extra[5] = [synthetic.fall(5) + late / 2]
    synthetic.word[5] ^= 1
    log, figures = run(tmp_path, synthetic)
    assert figures["freeze_skipped"] == 1, log
    assert figures["freeze_errors"] == 1
    assert "worst_lsb" not in figures


def test_crossing_after_the_band_fails(tmp_path):
    """Cell 22 flips long after its enable fell, as a cell that does not freeze."""
    _, late = band()
    synthetic = Synthetic(freeze=freeze_after(150))
    synthetic.extra[22] = [synthetic.fall(22) + late + 50e-12]
    synthetic.word[22] ^= 1
    log, figures = run(tmp_path, synthetic)
    assert figures["freeze_errors"] >= 1, log
    assert "worst_lsb" not in figures


def test_switching_cell_short_of_full_swing_is_left_out(tmp_path):
    """Cell 22, after the edge, was moving towards its crossing at the fall and latched either way."""
    synthetic = Synthetic(freeze=freeze_after(150))
    synthetic.creeping.add(22)
    synthetic.word[22] ^= 1
    log, figures = run(tmp_path, synthetic)
    assert figures["freeze_skipped"] == 1, log
    assert figures["freeze_errors"] == 0


def test_cell_short_of_full_swing_away_from_the_edge_is_compared(tmp_path):
    synthetic = Synthetic(freeze=freeze_after(150))
    synthetic.creeping.add(5)
    synthetic.word[5] ^= 1
    log, figures = run(tmp_path, synthetic)
    assert figures["freeze_skipped"] == 0, log
    assert figures["freeze_errors"] == 1


def test_edge_cell_short_of_full_swing_fails(tmp_path):
    """Cell 21 made the last flip before the freeze but stopped at 0.4 V apart."""
    synthetic = Synthetic(freeze=freeze_after(150))
    synthetic.partial.add(21)
    log, figures = run(tmp_path, synthetic)
    assert figures["freeze_errors"] == 1, log


# SWEEP ARITHMETIC
def sweep_module():
    spec = importlib.util.spec_from_file_location("freeze_sweep", ROOT / "scripts" / "freeze_sweep.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sweep_cells(synthetic):
    cells = []
    for cell in range(CELLS):
        flips = sorted(synthetic.crossings[cell] + synthetic.extra.get(cell, []))
        swing = 0.4 * RAIL if cell in synthetic.partial else 0.1 * RAIL if cell in synthetic.creeping else RAIL
        high = (cell + len(flips)) % 2
        cells.append({"fall": synthetic.fall(cell), "crossings": flips, "last": flips[-1],
                      "q": RAIL * synthetic.word[cell],
                      "p_strobe": 0.5 * RAIL + (swing / 2 if high else -swing / 2),
                      "n_strobe": 0.5 * RAIL - (swing / 2 if high else -swing / 2)})
    return cells


def test_sweep_prediction():
    sweep = sweep_module()
    assert sweep.predicted_state(0, [1e-9, 2e-9], 1.5e-9) == 1
    assert sweep.predicted_state(1, [1e-9, 2e-9], 1.5e-9) == 0
    assert sweep.predicted_state(1, [1e-9, 2e-9], 2.5e-9) == 1
    assert sweep.predicted_state(6, [], 1.5e-9) == 0


def test_sweep_counts_as_the_deck():
    sweep = sweep_module()
    early, late = band()
    settings = {"band_early": early, "band_late": late, "full_swing": 0.8}
    synthetic = Synthetic(freeze=freeze_after(150))
    assert sweep.check_word(sweep_cells(synthetic), RAIL, **settings) == (0, [])
    synthetic.word[22] ^= 1
    assert sweep.check_word(sweep_cells(synthetic), RAIL, **settings) == (1, [])
    synthetic.extra[22] = [synthetic.fall(22) + late / 2]
    assert sweep.check_word(sweep_cells(synthetic), RAIL, **settings) == (0, [22])
    synthetic = Synthetic(freeze=freeze_after(150))
    synthetic.partial.add(21)
    assert sweep.check_word(sweep_cells(synthetic), RAIL, **settings) == (1, [21])
    synthetic = Synthetic(freeze=freeze_after(150))
    synthetic.creeping.add(22)
    synthetic.word[22] ^= 1
    assert sweep.check_word(sweep_cells(synthetic), RAIL, **settings) == (0, [22])
    synthetic = Synthetic(freeze=freeze_after(150))
    synthetic.extra[5] = [synthetic.fall(5) + late / 2]
    synthetic.word[5] ^= 1
    assert sweep.check_word(sweep_cells(synthetic), RAIL, **settings) == (1, [5])
    assert sweep.decode(Synthetic(freeze=freeze_after(150)).word) == 22


def test_sweep_reads_the_deck_log(tmp_path):
    """make freeze takes each cell's fall, crossings and latched level from the deck's log."""
    synthetic = Synthetic(freeze=freeze_after(150), fall_skew={7: 15e-12})
    log, _ = run(tmp_path, synthetic)
    _, cells = sweep_module().read_run(log)
    assert len(cells) == CELLS, log
    for cell in range(CELLS):
        assert cells[cell]["fall"] == pytest.approx(synthetic.fall(cell), abs=0.1e-12)
        assert cells[cell]["crossings"] == pytest.approx(synthetic.crossings[cell], abs=0.1e-12)
        assert cells[cell]["q"] == pytest.approx(RAIL * synthetic.word[cell])
