from .waves import MeasureError


def ramp_crossing(inputs, decisions):
    """(trip point, width of the mixed region) along a rising ramp that starts at 0 and ends at 1.

    The trip point is the middle of the region between the lowest input decided 1 and the highest
    decided 0, so a comparator that alternates near its threshold is read at the centre of the
    alternation, and the width says how far decisions depend on the ones before them.
    """
    if len(inputs) != len(decisions) or len(inputs) < 2:
        raise MeasureError("a ramp needs matching inputs and decisions, two or more")
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise MeasureError("ramp inputs must rise")
    if any(value not in (0, 1) for value in decisions):
        raise MeasureError(f"decisions must be 0 or 1, not {decisions}")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise MeasureError(f"no crossing bracketed between {inputs[0]:.4g} and {inputs[-1]:.4g}: decisions {decisions}")
    first_one = inputs[decisions.index(1)]
    last_zero = inputs[len(decisions) - 1 - decisions[::-1].index(0)]
    if last_zero < first_one:
        return (last_zero + first_one) / 2, 0.0
    step = inputs[1] - inputs[0]
    return (first_one + last_zero) / 2, last_zero - first_one + step

