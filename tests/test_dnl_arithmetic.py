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
FLIPS = 200
FIGURE = re.compile(r"^(worst_lsb|period_ns|t_lsb_ps|skew_ps|tree_ps)\s+=\s+(\S+)$", re.MULTILINE)


# The bench's own measurement text, from its ENABLE ARRIVAL heading to .endc, runs after ideal
# piecewise-linear rails, so the test follows any change to the bench.
def measurement_text():
    deck = (ROOT / "benches" / "dnl.sp").read_text()
    start = deck.index("* ENABLE ARRIVAL")
    end = deck.index(".endc", start)
    return deck[start:end]


def flip_times(widths, skew):
    """Time of flips 1..FLIPS: widths[f] is the gap from flip f to f + 1 as the latches see it,
    and each cell's rail is late by its enable skew."""
    times, t = {}, FIRST_FLIP
    for flip in range(1, FLIPS + 1):
        cell = (flip - 1) % CELLS
        times[flip] = t + skew.get(cell, 0.0)
        t += widths.get(flip, LSB)
    return times


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def synthetic_deck(widths=None, skew=None, last_flip=FLIPS):
    """Rails p that cross a fixed n = 0.6 V at the flip times, with 1 ps ramps."""
    widths, skew = widths or {}, skew or {}
    times = flip_times(widths, skew)
    lines = ["* ideal rails for the dnl arithmetic", "vsupply supply 0 1.2",
             f"vtrunk tdc_enable 0 {pwl([(0, 0), (TRUNK - 1e-12, 0), (TRUNK + 1e-12, 1.2)])}"]
    for cell in range(CELLS):
        arrive = ARRIVAL + skew.get(cell, 0.0)
        lines.append(f"ven{cell} en{cell} 0 {pwl([(0, 0), (arrive - 1e-12, 0), (arrive + 1e-12, 1.2)])}")
        level, points = 0.0, [(0, 0.0)]
        for flip in range(cell + 1, last_flip + 1, CELLS):
            t = times[flip]
            points += [(t - 0.5e-12, level), (t + 0.5e-12, 1.2 - level)]
            level = 1.2 - level
        lines.append(f"vp{cell} p{cell} 0 {pwl(points)}")
        lines.append(f"vn{cell} n{cell} 0 0.6")
    lines += [".control", "tran 1p 12n", measurement_text(), ".endc", ".end", ""]
    return "\n".join(lines)


def run(tmp_path, **kwargs):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "dnl_arithmetic.sp"
    deck.write_text(synthetic_deck(**kwargs))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    return result.stdout + result.stderr, {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def test_equal_bins_read_zero(tmp_path):
    log, figures = run(tmp_path)
    assert figures["worst_lsb"] == pytest.approx(0, abs=1e-3), log
    assert figures["t_lsb_ps"] == pytest.approx(40, abs=0.01)
    assert figures["period_ns"] == pytest.approx(64 * 0.040, abs=1e-4)
    assert figures["skew_ps"] == pytest.approx(0, abs=0.01)
    assert figures["tree_ps"] == pytest.approx(100, abs=0.01)


# Code 5 is the gap from flip 70 to 71 in lap 2 and from 134 to 135 in lap 3; code 10 is 75 to 76
# and 139 to 140. The worst is |width / mean - 1| of the wider or the narrower, whichever is further.
@pytest.mark.parametrize("wide, narrow, expected", [
    (60e-12, 25e-12, 60 / ((62 * 40 + 60 + 25) / 64) - 1),
    (50e-12, 15e-12, 1 - 15 / ((62 * 40 + 50 + 15) / 64)),
])
def test_worst_bin_in_either_direction(tmp_path, wide, narrow, expected):
    widths = {70: wide, 134: wide, 75: narrow, 139: narrow}
    log, figures = run(tmp_path, widths=widths)
    assert figures["worst_lsb"] == pytest.approx(expected, abs=2e-3), log
    assert figures["t_lsb_ps"] == pytest.approx((62 * 40 + (wide + narrow) * 1e12) / 64, abs=0.01)


def test_one_lap_alone_counts_half(tmp_path):
    widths = {70: 60e-12}
    log, figures = run(tmp_path, widths=widths)
    mean = (63 * 40 + 50) / 64
    assert figures["worst_lsb"] == pytest.approx(50 / mean - 1, abs=2e-3), log


def test_late_enable_is_taken_off_the_crossings(tmp_path):
    """A cell whose enable and rails are both 15 ps late has bins of the others' width."""
    log, figures = run(tmp_path, skew={7: 15e-12})
    assert figures["worst_lsb"] == pytest.approx(0, abs=1e-3), log
    assert figures["skew_ps"] == pytest.approx(15, abs=0.01)
    assert figures["tree_ps"] == pytest.approx(100 + 15 / 32, abs=0.01)


def test_missing_crossings_fail(tmp_path):
    log, figures = run(tmp_path, last_flip=150)
    assert "dnl failed" in log
    assert "worst_lsb" not in figures
