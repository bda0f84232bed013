import re

from zoomadc import reading

CODES = range(16)
ZERO_CODE = 8

_TRIP_LINE = re.compile(r"^\s*trip_code_(\d+)\s*=\s*(\S*)\s*$")
_DECISION_LINE = re.compile(r"^\s*decision\s*=\s*(\S*)\s*,\s*(\S*)\s*$")


class TrimError(Exception):
    pass


class Unresolved(TrimError):
    pass


def parse_sweep(text):
    """Trip points in mV by code, from lines 'trip_code_N = X'. Every code must appear once."""
    trips = {}
    for line in text.splitlines():
        match = _TRIP_LINE.match(line)
        if not match:
            continue
        code = int(match[1])
        if code not in CODES:
            raise TrimError(f"trim code {code} is out of range")
        if code in trips:
            raise TrimError(f"trim code {code} appears twice")
        trips[code] = reading.number(match[2], f"trip point of code {code}", TrimError)
    missing = [code for code in CODES if code not in trips]
    if missing:
        raise TrimError(f"no trip point for codes {missing}")
    return [trips[code] for code in CODES]


def format_sweep(trips):
    return "".join(f"trip_code_{code} = {trip:.4f}\n" for code, trip in zip(CODES, trips))


def check_sweep(trips, reversal_mv=0.3, least_span_mv=10.0):
    """The trip points must move one way with the code; returns +1 or -1 for that way."""
    if len(trips) != len(CODES):
        raise TrimError(f"a sweep has {len(CODES)} trip points, not {len(trips)}")
    trips = [reading.number(str(trip), "trip point", TrimError) for trip in trips]
    span = trips[-1] - trips[0]
    if abs(span) < least_span_mv:
        raise TrimError(f"the trim moves the trip point by only {span:.3f} mV")
    direction = 1 if span > 0 else -1

    # resolution of the bisection allows a small reversal
    for code in CODES[1:]:
        step = (trips[code] - trips[code - 1]) * direction
        if step < -reversal_mv:
            raise TrimError(f"trip point moves back by {step:.3f} mV from code {code - 1} to {code}")
    return direction


def best_code(trips):
    """The code whose trip point lies nearest zero; a tie goes to the code nearer the zero code."""
    check_sweep(trips)
    return min(CODES, key=lambda code: (abs(trips[code]), abs(code - ZERO_CODE)))


def parse_decision(text, vdd):
    """The comparator's decision from a line 'decision = out, out_b'; both must sit at opposite rails."""
    matches = [_DECISION_LINE.match(line) for line in text.splitlines()]
    matches = [match for match in matches if match]
    if len(matches) != 1:
        raise TrimError(f"expected one decision line, found {len(matches)}")
    out = reading.number(matches[0][1], "comparator output", TrimError)
    out_b = reading.number(matches[0][2], "comparator complement output", TrimError)
    high, low = 0.8 * vdd, 0.2 * vdd
    if out > high and out_b < low:
        return True
    if out < low and out_b > high:
        return False
    raise Unresolved(f"comparator did not resolve: out = {out:.3f} V, out_b = {out_b:.3f} V")


def bisect_trip(decide, low, high, steps):
    """Trip point between low and high, in the unit of the arguments, and whether every decision went one way."""
    ones = 0
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
            ones += 1
        else:
            low = middle
    return 0.5 * (low + high), ones in (0, steps)


def find_trip(decide, center, half_width, steps, wide_half_width, wide_steps):
    """Bisection in a narrow window around a guess, repeated over the wide window when the trip lies outside."""
    trip, pinned = bisect_trip(decide, center - half_width, center + half_width, steps)
    if not pinned:
        return trip
    trip, pinned = bisect_trip(decide, -wide_half_width, wide_half_width, wide_steps)
    if pinned:
        raise TrimError(f"trip point lies outside +-{wide_half_width} mV")
    return trip


def sweep_trips(set_code, decide, step_mv, half_width=1.25, steps=4, wide_half_width=48.0, wide_steps=10):
    """Trip point in mV of every code. set_code(code) applies a code, decide(mv) clocks one decision.

    Code 8 is found over half the wide window. Each further code is looked for in a narrow window on a
    straight line through the codes already measured; the first one, with only the nominal step to go
    by, gets a window twice as wide.
    """
    trips = {}
    set_code(ZERO_CODE)
    trips[ZERO_CODE] = find_trip(decide, 0.0, wide_half_width / 2, wide_steps - 1, wide_half_width, wide_steps)
    order = list(range(ZERO_CODE + 1, 16)) + list(range(ZERO_CODE - 1, -1, -1))
    for code in order:
        near = min(trips, key=lambda known: abs(known - code))
        others = [known for known in trips if known != near]
        if others:
            far = max(others, key=lambda known: abs(known - near))
            slope = (trips[near] - trips[far]) / (near - far)
            window, count = half_width, steps
        else:
            slope = step_mv
            window, count = 2 * half_width, steps + 1
        set_code(code)
        center = trips[near] + slope * (code - near)
        trips[code] = find_trip(decide, center, window, count, wide_half_width, wide_steps)
    return [trips[code] for code in CODES]
