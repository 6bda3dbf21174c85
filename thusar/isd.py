"""Ideal first-order incremental sigma-delta of the self-test, in the controller's order.

Each of the 64 cycles integrates the MCT charge, less the reference charge when the
previous decision was 1, then decides on the sign of the integrator. The first cycle
after the integrator reset uses decision 0.
"""

CYCLES = 64


def count(q_mct, q_ref, cycles=CYCLES):
    """Number of ones for a step charge q_mct against a reference charge q_ref."""
    if q_ref <= 0:
        raise ValueError("the reference charge must be positive")
    state = 0.0
    previous = 0
    ones = 0
    for _ in range(cycles):
        state += q_mct - previous * q_ref
        previous = 1 if state > 0 else 0
        ones += previous
    return ones


def width(ones, unit=1.0):
    """Centred width estimate of a transition from its count: unit * (n - 1/2)."""
    return unit * (ones - 0.5)
