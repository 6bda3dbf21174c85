"""Ideal first-order incremental sigma-delta of the self-test, in the controller's order."""

CYCLES = 64


def count(q_mct, q_ref, fixed=0.0, fixed_second=None, cycles=CYCLES, flip_gain=1.0,
          flip_offset=0.0):
    """Number of ones for a step charge q_mct against a reference charge q_ref."""
    return sum(halves(q_mct, q_ref, fixed, fixed_second, cycles, flip_gain, flip_offset))


def halves(q_mct, q_ref, fixed=0.0, fixed_second=None, cycles=CYCLES, flip_gain=1.0,
           flip_offset=0.0):
    """Ones in the first and in the second half.

    The cycles run as two halves of opposite sense with C_f flipped between them, so
    the state carries over as flip_gain times itself plus flip_offset (in charges of
    q_ref's size), and a fixed charge lost every cycle
    (fixed in the first half, fixed_second in the second, the same if not given)
    enters with opposite signs. Each cycle integrates with the previous decision,
    which is 0 in the first.
    """
    if q_ref <= 0:
        raise ValueError("the reference charge must be positive")
    if cycles <= 0 or cycles % 2:
        raise ValueError(f"{cycles} cycles do not split into two halves")
    if flip_gain <= 0:
        raise ValueError("the flip must keep the state's sign")
    if fixed_second is None:
        fixed_second = fixed
    state = 0.0
    previous = 0
    ones = [0, 0]
    for cycle in range(cycles):
        half = 0 if cycle < cycles // 2 else 1
        if cycle == cycles // 2:
            state = flip_gain * state + flip_offset * q_ref
        offset = -fixed if half == 0 else fixed_second
        state += q_mct - previous * q_ref + offset
        previous = 1 if state > 0 else 0
        ones[half] += previous
    return tuple(ones)


def width(ones, unit=1.0):
    """Centred width estimate of a transition from its count: unit * (n - 1/2)."""
    return unit * (ones - 0.5)
