import pytest

from fundelaythermometer.decode import (
    CODES, FULL_SCALE, ODD_CELLS, core_state, decode, position, uses_counter_a,
)

TOP_CODE = (1 << 17) - 1


def largest_valid_flips():
    flips = TOP_CODE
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
    assert top == 64 * 2046
    for flips in range(top - 70, top + 1):
        assert decode(*core_state(flips)) == (flips, False), flips
    for flips in range(top + 1, TOP_CODE + 1):
        assert decode(*core_state(flips))[1], flips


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


@pytest.mark.parametrize("p", range(CODES))
def test_other_counter_is_ignored(p):
    flips = 640 + p
    phase, count_a, count_b = core_state(flips)
    for offset in (-1, 1):
        if uses_counter_a(p):
            assert decode(phase, count_a, count_b + offset) == (flips, False)
            assert decode(phase, count_a + offset, count_b)[0] == flips + offset * CODES
        else:
            assert decode(phase, count_a + offset, count_b) == (flips, False)
            assert decode(phase, count_a, count_b + offset)[0] == flips + offset * CODES


def test_unequal_counts_both_orders():
    # p = 20 takes A, p = 30 takes B; swapping the counts must change only the one that is read
    phase_a = core_state(640 + 20)[0]
    phase_b = core_state(640 + 30)[0]
    assert decode(phase_a, 11, 10) == (640 + 20, False)
    assert decode(phase_a, 10, 11) == (640 + 20 - CODES, False)
    assert decode(phase_b, 11, 10) == (640 + 30 - CODES, False)
    assert decode(phase_b, 10, 11) == (640 + 30, False)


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
    (-1, 0, 0), (1 << 32, 0, 0), (0, -1, 0), (0, 2048, 0), (0, 0, -3), (0, 0, 1 << 11),
])
def test_out_of_range_raises(args):
    with pytest.raises(ValueError):
        decode(*args)
