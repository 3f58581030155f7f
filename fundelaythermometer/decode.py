CELLS = 32
CODES = 2 * CELLS
COUNT_BITS = 9
FULL_SCALE = (1 << COUNT_BITS) - 1
ODD_CELLS = int("10" * (CELLS // 2), 2)

EDGE_A = 1
EDGE_B = 17
WINDOW_LOW = 9
WINDOW_HIGH = 24
GUARD = 2


def _check(name, value, limit):
    if not isinstance(value, int) or isinstance(value, bool):
        raise TypeError(f"{name} must be an int, not {type(value).__name__}")
    if not 0 <= value <= limit:
        raise ValueError(f"{name} = {value} is outside 0..{limit}")


def position(phase):
    """Edge position p (0 to 63) and whether the cells form one thermometer."""
    cells = phase ^ ODD_CELLS
    ones = bin(cells).count("1")
    if cells & 1:
        run = cells
        p = ones
    else:
        run = ~cells & ((1 << CELLS) - 1)
        p = (CODES - ones) % CODES
    valid = run & (run + 1) == 0
    return p, valid


def uses_counter_a(p, window_low=WINDOW_LOW, window_high=WINDOW_HIGH):
    return window_low <= p <= window_high or window_low + CELLS <= p <= window_high + CELLS


def settled(p, edge, guard=GUARD):
    """Whether position p lies at least guard codes from a counter's own edge, around the ring."""
    distance = (p - edge) % CODES
    return guard <= distance <= CODES - guard


def decode(phase, count_a, count_b, edge_a=EDGE_A, edge_b=EDGE_B,
           window_low=WINDOW_LOW, window_high=WINDOW_HIGH, guard=GUARD):
    """Return (raw_code, error); raw_code is 0 whenever error is set."""
    _check("phase", phase, (1 << CELLS) - 1)
    _check("count_a", count_a, FULL_SCALE)
    _check("count_b", count_b, FULL_SCALE)

    p, valid = position(phase)
    coarse_a = count_a - (p >= edge_a)
    coarse_b = count_b - (p >= edge_b)
    coarse = coarse_a if uses_counter_a(p, window_low, window_high) else coarse_b
    disagree = settled(p, edge_a, guard) and settled(p, edge_b, guard) and coarse_a != coarse_b

    error = (not valid or count_a == FULL_SCALE or count_b == FULL_SCALE or coarse < 0
             or disagree)
    if error:
        return 0, True
    return CODES * coarse + p, False


def rising_edges(flips, edge):
    """Rising edges seen by a counter whose rail rises at flip counts edge mod 64."""
    if flips < edge:
        return 0
    return (flips - edge) // CODES + 1


def core_state(flips, edge_a=EDGE_A, edge_b=EDGE_B):
    """Phase word and counts that the core holds after a number of cell flips."""
    if not isinstance(flips, int) or isinstance(flips, bool) or flips < 0:
        raise ValueError(f"flips = {flips!r} must be a non-negative int")
    p = flips % CODES
    if p <= CELLS:
        cells = (1 << p) - 1
    else:
        cells = ((1 << CELLS) - 1) ^ ((1 << (p - CELLS)) - 1)
    count_a = rising_edges(flips, edge_a) & FULL_SCALE
    count_b = rising_edges(flips, edge_b) & FULL_SCALE
    return cells ^ ODD_CELLS, count_a, count_b
