import pytest

from fundelaythermometer.decode import (
    CODES, EDGE_A, EDGE_B, FULL_SCALE, ODD_CELLS, core_state, decode, position, settled,
    uses_counter_a,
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
    (-1, 0, 0), (1 << 32, 0, 0), (0, -1, 0), (0, 2048, 0), (0, 0, -3), (0, 0, 1 << 11),
])
def test_out_of_range_raises(args):
    with pytest.raises(ValueError):
        decode(*args)
