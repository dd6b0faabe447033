"""Trip points of a clocked comparator from its decisions."""

from .waves import MeasureError


def ramp_crossing(inputs, decisions):
    """Input at which decisions turn from 0 to 1 along a rising ramp: the midpoint of the first such pair.

    A ramp that never changes decision, or that turns back, gives no trip point.
    """
    if len(inputs) != len(decisions) or len(inputs) < 2:
        raise MeasureError("a ramp needs matching inputs and decisions, two or more")
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise MeasureError("ramp inputs must rise")
    if any(value not in (0, 1) for value in decisions):
        raise MeasureError(f"decisions must be 0 or 1, not {decisions}")
    turns = [index for index in range(1, len(decisions)) if decisions[index] != decisions[index - 1]]
    if not turns:
        raise MeasureError(f"no crossing between {inputs[0]:.4g} and {inputs[-1]:.4g}: every decision is {decisions[0]}")
    first = turns[0]
    if decisions[first] != 1:
        raise MeasureError(f"the decision falls at {inputs[first]:.4g} on a rising ramp; the sign is swapped")
    return (inputs[first - 1] + inputs[first]) / 2


def bisect(decide, low, high, steps):
    """Trip point of decide(input) -> 0 or 1, rising with input, between low and high in a fixed number of steps."""
    if decide(low) != 0 or decide(high) != 1:
        raise MeasureError(f"no crossing between {low:.4g} and {high:.4g}")
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2
