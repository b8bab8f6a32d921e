"""Figures of the modulator benches, computed from sampled waveforms."""

import math

from . import design


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked of it."""


def _check_series(times, values):
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} times against {len(values)} values")
    if len(times) < 2:
        raise MeasureError("a waveform needs at least two points")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError("a waveform holds a value that is not a number")
    for earlier, later in zip(times, times[1:]):
        if not later >= earlier:
            raise MeasureError("the times of a waveform do not increase")


def sample(times, values, at):
    """Values at the given instants, interpolated linearly."""
    _check_series(times, values)
    found, index = [], 0
    for instant in at:
        if not times[0] <= instant <= times[-1]:
            raise MeasureError(f"{instant:.4g} s lies outside the run ({times[0]:.4g} to {times[-1]:.4g} s)")
        if index and times[index - 1] > instant:
            index = 0
        while times[index] < instant:
            index += 1
        if times[index] == instant or index == 0:
            found.append(values[index])
            continue
        share = (instant - times[index - 1]) / (times[index] - times[index - 1])
        found.append(values[index - 1] + share * (values[index] - values[index - 1]))
    return found


def decode(bits, high, margin=0.2):
    """The integer that bit levels (MSB first) spell, each taken at the same instant.

    A level between margin and 1 - margin of the swing is no logic level, and is refused.
    """
    code = 0
    for level in bits:
        share = level / high
        if margin < share < 1 - margin:
            raise MeasureError(f"a bit at {level:.3f} V of {high:.3f} V is neither 0 nor 1")
        code = 2 * code + (share >= 0.5)
    return code


def code_errors(codes, inputs):
    """Code after edge k+1 less the ideal code of the input at the sampling instant of cycle k."""
    if len(codes) != len(inputs):
        raise MeasureError(f"{len(codes)} codes against {len(inputs)} input samples")
    return [code - design.ideal_code(vin) for code, vin in zip(codes, inputs)]


def lock_clock(codes, target, tolerance=1.0):
    """First clock (counted from 1) after which every code stays within tolerance of target; None if none."""
    if not codes:
        raise MeasureError("no codes to judge lock on")
    lock = None
    for index, code in enumerate(codes, start=1):
        if abs(code - target) > tolerance:
            lock = None
        elif lock is None:
            lock = index
    return lock


def settled_code(codes, clocks=8):
    """Mean of the last clocks of a segment."""
    if len(codes) < clocks:
        raise MeasureError(f"a segment of {len(codes)} clocks has no {clocks} clocks to settle on")
    return sum(codes[-clocks:]) / clocks


def shared_offset(segments, clocks=8):
    """One static offset for every DC segment: the mean of settled code less ideal code.

    segments is a list of (codes, input in volts); the settled code is the mean of the last clocks.
    """
    if not segments:
        raise MeasureError("no segments to take an offset from")
    return sum(settled_code(codes, clocks) - design.ideal_code(vin) for codes, vin in segments) / len(segments)


def segment_lock(codes, vin, offset, tolerance=1.0, clocks=8):
    """Lock clock of a DC segment against the ideal code plus the shared offset.

    A segment whose settled code (the mean of its last clocks) lies more than tolerance away
    from that target never locked, so it returns None, as a code stuck anywhere else must not pass.
    """
    target = design.ideal_code(vin) + offset
    if abs(settled_code(codes, clocks) - target) > tolerance:
        return None
    return lock_clock(codes, target, tolerance)


def first_low(levels, high, margin=0.2):
    """Index of the first level that reads as a logic 0; a level between the logic levels is refused."""
    for index, level in enumerate(levels):
        if margin < level / high < 1 - margin:
            raise MeasureError(f"a level of {level:.3f} V of {high:.3f} V is neither 0 nor 1")
        if level / high < 0.5:
            return index
    raise MeasureError("the level never falls")


def ramp_error(errors):
    """Worst code error about the mean of the counted clocks, and that mean."""
    if not errors:
        raise MeasureError("no counted clocks on the ramp")
    offset = sum(errors) / len(errors)
    return max(abs(error - offset) for error in errors), offset


def choose_trim(gains, alpha=design.ALPHA, gain_range=design.GAIN_RANGE):
    """Trim code with G_total nearest 1 among codes whose G_A lies in the range.

    gains maps each code to (G_S, G_A). Returns (code, G_total).
    """
    if not gains:
        raise MeasureError("no trim codes were measured")
    allowed = {}
    for code, (g_s, g_a) in gains.items():
        if not all(map(math.isfinite, (g_s, g_a))) or g_s <= 0 or g_a <= 0:
            raise MeasureError(f"trim code {code} has no usable gain ({g_s}, {g_a})")
        if gain_range[0] <= g_a <= gain_range[1]:
            allowed[code] = g_s * g_a / alpha
    if not allowed:
        raise MeasureError("no trim code puts G_A inside " + " to ".join(map(str, gain_range)))
    code = min(allowed, key=lambda key: (abs(allowed[key] - 1), key))
    return code, allowed[code]


def detrended_peak_to_peak(times, values, trend, window):
    """Peak-to-peak of values in window about the straight line fitted over trend.

    trend and window are (start, stop) in seconds.
    """
    _check_series(times, values)
    fit = [(t, v) for t, v in zip(times, values) if trend[0] <= t <= trend[1]]
    if len(fit) < 2:
        raise MeasureError("the trend window holds fewer than two points")
    mean_t = sum(t for t, _ in fit) / len(fit)
    mean_v = sum(v for _, v in fit) / len(fit)
    spread = sum((t - mean_t) ** 2 for t, _ in fit)
    slope = sum((t - mean_t) * (v - mean_v) for t, v in fit) / spread if spread else 0.0
    residues = [v - mean_v - slope * (t - mean_t) for t, v in zip(times, values) if window[0] <= t <= window[1]]
    if len(residues) < 2:
        raise MeasureError("the ripple window holds fewer than two points")
    return max(residues) - min(residues)


def detrended_step(times, values, before, after):
    """Mean of values over after, less the straight line fitted over before and carried on.

    A steady drift (leakage of a hold node) then adds nothing to the step.
    """
    _check_series(times, values)
    fit = [(t, v) for t, v in zip(times, values) if before[0] <= t <= before[1]]
    later = [(t, v) for t, v in zip(times, values) if after[0] <= t <= after[1]]
    if len(fit) < 2 or not later:
        raise MeasureError("the windows before and after the step hold too few points")
    mean_t = sum(t for t, _ in fit) / len(fit)
    mean_v = sum(v for _, v in fit) / len(fit)
    spread = sum((t - mean_t) ** 2 for t, _ in fit)
    slope = sum((t - mean_t) * (v - mean_v) for t, v in fit) / spread if spread else 0.0
    return sum(v - mean_v - slope * (t - mean_t) for t, v in later) / len(later)


def memory_fraction(before, first, second):
    """Share m of the old residue left after an update.

    Three consecutive updates with one code: the residue after the first is first, and after
    the second is second, each taken in the same way, and before is the residue ahead of them.
    Then second - first = m (first - before).
    """
    if first == before:
        raise MeasureError("the residues before and after the first update are equal, so m is undefined")
    return (second - first) / (first - before)


def per_clock(seconds, clocks):
    """CPU seconds of a bench divided by the clocks that it simulates."""
    if not math.isfinite(seconds) or seconds <= 0:
        raise MeasureError(f"{seconds} CPU seconds is no run time")
    if clocks < 1:
        raise MeasureError(f"a bench of {clocks} clocks has no time per clock")
    return seconds / clocks


def code_differences(model, transistors, edges):
    """Model's code less the transistors' after each edge given, both lists indexed by the edge.

    Returns the differences, the largest in size and their mean.
    """
    if not edges:
        raise MeasureError("no clocks to compare")
    if len(model) != len(transistors):
        raise MeasureError(f"{len(model)} model codes against {len(transistors)} transistor codes")
    if min(edges) < 0 or max(edges) >= len(model):
        raise MeasureError("a compared edge lies outside the run")
    differences = [model[index] - transistors[index] for index in edges]
    return differences, max(abs(value) for value in differences), sum(differences) / len(differences)


def events_after_lock(events, lock):
    """Events on the clocks after the lock clock (counted from 1); a segment that never locked has none counted.

    events holds 0 or 1 for each clock of the segment.
    """
    if any(value not in (0, 1) for value in events):
        raise MeasureError("an event flag is neither 0 nor 1")
    if lock is None:
        return 0
    if not 1 <= lock <= len(events):
        raise MeasureError(f"lock clock {lock} lies outside a segment of {len(events)} clocks")
    return sum(events[lock:])
