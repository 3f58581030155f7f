import shutil
import subprocess
from pathlib import Path

import pytest

from fundelaythermometer.decode import (
    CODES, EDGE_A, EDGE_B, FULL_SCALE, ODD_CELLS, core_state, decode, position, settled,
    uses_counter_a,
)

# the last flip count before counter A wraps to zero
LAST_UNWRAPPED = CODES * FULL_SCALE + EDGE_A - 1
ROOT = Path(__file__).resolve().parent.parent


def largest_valid_flips():
    flips = LAST_UNWRAPPED
    while decode(*core_state(flips))[1]:
        flips -= 1
    return flips


# KNOWN ANSWERS
@pytest.mark.parametrize("start", range(0, 4001, 500))
def test_known_answers(start):
    for flips in range(start, min(start + 500, 4001)):
        assert decode(*core_state(flips)) == (flips, False), flips


def test_reset_state_is_code_zero():
    assert core_state(0) == (ODD_CELLS, 0, 0)
    assert decode(ODD_CELLS, 0, 0) == (0, False)


def test_every_position_once():
    seen = {position(core_state(flips)[0]) for flips in range(CODES)}
    assert seen == {(p, True) for p in range(CODES)}


def test_top_of_range():
    top = largest_valid_flips()
    assert top == 64 * 510
    for flips in range(top - 70, top + 1):
        assert decode(*core_state(flips)) == (flips, False), flips
    for flips in range(top + 1, LAST_UNWRAPPED + 1):
        assert decode(*core_state(flips))[1], flips


def test_wrapped_counters_are_not_flagged():
    # Once both counters have wrapped, the word looks valid and reads 512 * 64 codes low. Only a counter
    # width of at least twice the largest count keeps a conversion away from this.
    flips = CODES * (FULL_SCALE + 1) + 30
    assert decode(*core_state(flips)) == (30, False)


# LITERAL WORDS
# Worked by hand from the core's conventions, not from core_state: odd cells latch the inverted rail,
# so the cells are the phase word XOR aaaaaaaa. With cell 0 set, p is the number of cells set,
# otherwise 64 minus that number. A counts from p = 1 and B from p = 17, so A - [p >= 1] and
# B - [p >= 17] are the coarse count. A is read for p in 9..24 and 41..56, B elsewhere, and
# code = 64 * coarse + p.
LITERAL_WORDS = [
    # phase, count_a, count_b, raw_code, error
    (0xAAAAAA55, 2, 1, 72, False),         # cells 0-7, p 8, B's window edge; A 2 - 1, B 1 - 0; 64 + 8
    (0xAAAAAB55, 2, 1, 73, False),         # cells 0-8, p 9, A's window edge; A 2 - 1; 64 + 9
    (0xAAAAAAB5, 11, 10, 645, False),      # cells 0-4, p 5, B's window; B 10 - 0; 640 + 5
    (0xAAA55555, 4, 4, 212, False),        # cells 0-19, p 20, A's window; A 4 - 1; 192 + 20
    (0xAA555555, 2, 2, 88, False),         # cells 0-23, p 24, A's window edge; A 2 - 1; 64 + 24
    (0xAB555555, 2, 2, 89, False),         # cells 0-24, p 25, B's window edge; B 2 - 1; 64 + 25
    (0x555555AA, 510, 510, 32616, False),  # cells 8-31, 24 set, p 40, B's window; 510 - 1; 32576 + 40
    (0x55554AAA, 8, 8, 493, False),        # cells 13-31, 19 set, p 45, A's window; A 8 - 1; 448 + 45
    (0x5AAAAAAA, 3, 3, 188, False),        # cells 28-31, 4 set, p 60, B's window; B 3 - 1; 128 + 60
    (0xAAAAAAAA, 5, 5, 320, False),        # no cell set, p 0, one before A's edge; B 5 - 0; 320 + 0
    (0xAAAAAAAB, 6, 5, 321, False),        # cell 0, p 1, A's edge; B 5 - 0; 320 + 1
    (0xAAAAAAAB, 5, 5, 321, False),        # the same with A not yet counted, which is not checked there
    (0xAAAA5555, 6, 5, 336, False),        # cells 0-15, p 16, one before B's edge; A 6 - 1; 320 + 16
    (0xAAAB5555, 6, 6, 337, False),        # cells 0-16, p 17, B's edge; A 6 - 1; 320 + 17
    (0xAAAB5555, 6, 5, 337, False),        # the same with B not yet counted, which is not checked there
    (0xAAAAAEB5, 11, 10, 0, True),         # cells 0-4 and 10, two transitions
    (0xAAA55555, 511, 4, 0, True),         # p 20 with A at full scale
    (0xAAAAAAB5, 12, 10, 0, True),         # p 5 with A 12 - 1 against B 10 - 0, both settled
]


@pytest.mark.parametrize("phase, count_a, count_b, raw_code, error", LITERAL_WORDS)
def test_literal_word(phase, count_a, count_b, raw_code, error):
    assert decode(phase, count_a, count_b) == (raw_code, error)


def test_literal_words_in_rtl(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    lines = ["module tb_literal;", "  logic [31:0] phase;", "  logic [8:0] count_a, count_b;",
             "  logic [16:0] raw_code;", "  logic error;",
             "  decoder dut (.phase, .count_a, .count_b, .raw_code, .error);", "  initial begin"]
    for phase, count_a, count_b, _, _ in LITERAL_WORDS:
        lines += [f"    phase = 32'h{phase:08x}; count_a = 9'd{count_a}; count_b = 9'd{count_b};",
                  "    #1 $display(\"%0d %0d\", raw_code, error);"]
    lines += ["  end", "endmodule"]
    bench = tmp_path / "tb_literal.sv"
    bench.write_text("\n".join(lines) + "\n")
    compiled = tmp_path / "tb_literal.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(bench), str(ROOT / "rtl" / "decoder.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=60, check=True)
    got = [tuple(map(int, line.split())) for line in result.stdout.splitlines() if line.strip()]
    assert got == [(raw_code, int(error)) for *_, raw_code, error in LITERAL_WORDS]


# ERRORS
@pytest.mark.parametrize("flips", [5, 20, 40, 63, 1000])
def test_bubble_is_error(flips):
    phase, count_a, count_b = core_state(flips)
    p = flips % CODES
    bubble = 1 << ((p + 6) % 32)
    assert decode(phase ^ bubble, count_a, count_b) == (0, True)


def test_two_transitions_are_error():
    cells = 0b0000_1111_0000
    assert decode(cells ^ ODD_CELLS, 3, 3) == (0, True)


@pytest.mark.parametrize("count_a, count_b", [(FULL_SCALE, 5), (5, FULL_SCALE), (FULL_SCALE, FULL_SCALE)])
def test_full_scale_is_error(count_a, count_b):
    for flips in (10, 30, 50):
        phase = core_state(flips)[0]
        assert decode(phase, count_a, count_b) == (0, True)


def test_negative_coarse_is_error():
    phase_a = core_state(12)[0]
    phase_b = core_state(30)[0]
    assert decode(phase_a, 0, 1) == (0, True)
    assert decode(phase_b, 1, 0) == (0, True)


# COUNTER CHOICE
def test_window_edges():
    chosen_a = [p for p in range(CODES) if uses_counter_a(p)]
    assert chosen_a == list(range(9, 25)) + list(range(41, 57))


# COUNTER CHECK
UNCHECKED = {0, 1, 2, 16, 17, 18}


def test_check_positions():
    checked = [p for p in range(CODES) if settled(p, EDGE_A) and settled(p, EDGE_B)]
    assert sorted(set(range(CODES)) - set(checked)) == sorted(UNCHECKED)


@pytest.mark.parametrize("p", range(CODES))
@pytest.mark.parametrize("offset", [-1, 1])
@pytest.mark.parametrize("slipped", ["a", "b"])
def test_slipped_counter(p, offset, slipped):
    flips = 640 + p
    phase, count_a, count_b = core_state(flips)
    if slipped == "a":
        count_a += offset
    else:
        count_b += offset
    result = decode(phase, count_a, count_b)
    chosen = "a" if uses_counter_a(p) else "b"
    if p not in UNCHECKED:
        assert result == (0, True)
    elif slipped == chosen:
        # next to the other counter's edge nothing can check the chosen one
        assert result == (flips + offset * CODES, False)
    else:
        assert result == (flips, False)


def test_unequal_counts_both_orders():
    # p = 17 takes A, which B cannot check there; p = 1 takes B, which A cannot check there
    for p, chosen in ((17, "a"), (1, "b")):
        phase, count_a, count_b = core_state(640 + p)
        high_a = decode(phase, count_a + 1, count_b)
        high_b = decode(phase, count_a, count_b + 1)
        wrong = (640 + p + CODES, False)
        right = (640 + p, False)
        assert (high_a, high_b) == ((wrong, right) if chosen == "a" else (right, wrong))
    # p = 30 checks both, so either order is an error
    phase, count_a, count_b = core_state(640 + 30)
    assert decode(phase, count_a + 1, count_b) == (0, True)
    assert decode(phase, count_a, count_b + 1) == (0, True)


def test_moved_edges():
    flips = 1000
    phase = core_state(flips, edge_a=2, edge_b=18)
    assert decode(*phase, edge_a=2, edge_b=18) == (flips, False)


# GARBLED INPUT
@pytest.mark.parametrize("args", [
    ("12", 0, 0), (1.0, 0, 0), (0, None, 0), (0, 0, [1]), (True, 0, 0), (0, 0, False),
])
def test_wrong_types_raise(args):
    with pytest.raises(TypeError):
        decode(*args)


@pytest.mark.parametrize("args", [
    (-1, 0, 0), (1 << 32, 0, 0), (0, -1, 0), (0, 512, 0), (0, 0, -3), (0, 0, 1 << 9),
])
def test_out_of_range_raises(args):
    with pytest.raises(ValueError):
        decode(*args)
