from .waves import MeasureError

RAMP_POINTS = 21
RETRIES = 3
SETTLED = 2  # equal decisions needed at each end of a staircase
CLEAR_BELOW = 2e-3  # of a lower-edge bisection's clearing decision, V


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


def staircase(centre, step, points=RAMP_POINTS):
    if points < 2 or step <= 0:
        raise MeasureError(f"a staircase needs two points or more and a positive step, not {points} and {step:.4g}")
    return [centre + (index - (points - 1) / 2) * step for index in range(points)]


def brackets(decisions, settled=SETTLED):
    """True when a staircase starts with `settled` decisions of 0 and ends with as many of 1.

    One 0 at the bottom proves nothing inside a mixed region, where every other decision is 0.
    """
    return len(decisions) > 2 * settled and set(decisions[:settled]) == {0} and set(decisions[-settled:]) == {1}


def recentre(levels, decisions, settled=SETTLED):
    """Centre of the next staircase, at twice the step, after one that did not bracket its mixed region.

    A staircase that does not end at 1 has its mixed region running off the top, so the next one starts
    two of its own steps below the lowest 1 (or below the top when there is none) and reaches up. One
    that does not start at 0 is mirrored. One that does neither keeps its centre and only widens.
    """
    step = 2 * (levels[1] - levels[0])
    half_span = (len(levels) - 1) / 2 * step
    starts_low, ends_high = set(decisions[:settled]) == {0}, set(decisions[-settled:]) == {1}
    if starts_low and not ends_high:
        anchor = levels[decisions.index(1)] if 1 in decisions else levels[-1]
        return anchor - 2 * step + half_span
    if ends_high and not starts_low:
        anchor = levels[len(decisions) - 1 - decisions[::-1].index(0)] if 0 in decisions else levels[0]
        return anchor + 2 * step - half_span
    if not starts_low and not ends_high:
        return (levels[0] + levels[-1]) / 2
    raise MeasureError("a staircase that brackets its mixed region needs no retry")


def staircase_trip(run, centre, step, points=RAMP_POINTS, retries=RETRIES):
    """(trip point, mixed width, attempts) from run(levels) -> decisions, widening up to `retries` times."""
    attempts = []
    for _ in range(retries + 1):
        levels = staircase(centre, step, points)
        decisions = list(run(levels))
        if len(decisions) != len(levels) or any(value not in (0, 1) for value in decisions):
            raise MeasureError(f"decisions {decisions} for a staircase of {len(levels)} points")
        attempts.append((levels, decisions))
        if brackets(decisions):
            trip, width = ramp_crossing(levels, decisions)
            return trip, width, attempts
        centre = recentre(levels, decisions)
        step *= 2
    levels, decisions = attempts[-1]
    raise MeasureError(f"no crossing bracketed after {retries} retries, the last between {levels[0] * 1e3:.3f} and "
                       f"{levels[-1] * 1e3:.3f} mV: decisions {decisions}")


def bisect(decide, span, steps):
    """Trip point between -span and +span from decide(level) -> DOUT; no crossing fails."""
    if decide(-span) != 0:
        raise MeasureError(f"no crossing: DOUT is 1 at {-span * 1e3:g} mV")
    if decide(span) != 1:
        raise MeasureError(f"no crossing: DOUT is 0 at {span * 1e3:g} mV")
    low, high = -span, span
    for _ in range(steps):
        middle = (low + high) / 2
        if decide(middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def lower_edge(decide, span, steps, clear_below=CLEAR_BELOW):
    """Trip point between -span and +span where the slicer trips after a 0, from decide(level) -> DOUT.

    A trial that reads 1 is followed by a decision clear_below under the highest level read 0 so far, so the
    next trial starts from a 0 after a step no larger than needed; a clear from -span leaves a settling tail
    that biases the next trial at the product's rate.
    """
    floor, last = -span, None

    def trial(level):
        nonlocal floor, last
        if last == 1:
            decide(max(-span, floor - clear_below))
        last = decide(level)
        if last == 0:
            floor = max(floor, level)
        return last

    return bisect(trial, span, steps)


def successive_approximation(decide, bits):
    """Code from decide(trial) -> DOUT: from the MSB down, set the bit and clear it again when DOUT is 1."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        decision = decide(trial)
        if decision not in (0, 1):
            raise MeasureError(f"a decision must be 0 or 1 at trial code {trial:06b}, not {decision}")
        if decision == 0:
            code = trial
    return code
