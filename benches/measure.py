"""Codes and measurements worked out from a bench's figures."""
import math
import pathlib

from deck import BenchError


def asymmetry_pct(gain_a, gain_b):
    mean = (gain_a + gain_b) / 2
    if mean <= 0:
        raise BenchError(f"gains {gain_a}, {gain_b} do not share a positive sign")
    return 100 * abs(gain_a - gain_b) / mean


def worst_drift(offsets, reference_temp=27.0):
    """Largest offset change over temperature change from the reference, in C/C."""
    if reference_temp not in offsets:
        raise BenchError(f"no offset at {reference_temp} C")
    base = offsets[reference_temp]
    others = [t for t in offsets if t != reference_temp]
    if not others:
        raise BenchError("no temperature besides the reference")
    return max(abs(offsets[t] - base) / abs(t - reference_temp) for t in others)


def logic_level(volts, supply):
    """A logic pin read back as 0 or 1; anything between the rails' thirds fails."""
    if volts < supply / 3:
        return 0
    if volts > 2 * supply / 3:
        return 1
    raise BenchError(f"pin at {volts:.3f} V is neither 0 nor 1 on a {supply} V rail")


def sar_code(decide):
    """Sign-magnitude search as the SAR runs it: decide(sign, magnitude) is 1 when vout > vmid."""
    sign = decide(0, 0)
    magnitude = 0
    for bit in (16, 8, 4, 2, 1):
        trial = magnitude | bit
        if decide(sign, trial) == sign:
            magnitude = trial
    return sign, magnitude


def signed_steps(sign, magnitude, half):
    """A code's correction in DAC steps, so sign 1 with magnitude 0 and the half step is -0.5."""
    if sign not in (0, 1) or half not in (0, 1) or magnitude not in range(32):
        raise BenchError(f"no such code: sign {sign}, magnitude {magnitude}, half {half}")
    steps = magnitude + 0.5 * half
    return -steps if sign else steps


def steps_text(code):
    return f"{signed_steps(*code):+.1f}"


def settle_time(samples, start, end, band):
    """Time from start until the value stays within band of its value at end.

    samples is a list of (time, value) in time order. The answer is 0 if it never
    leaves the band after start.
    """
    window = [(time, value) for time, value in samples if start <= time <= end]
    if len(window) < 2 or samples[-1][0] < end or not band > 0:
        raise BenchError(f"no samples from {start} to {end} s to settle in")
    final = window[-1][1]
    outside = [time for time, value in window if abs(value - final) > band]
    return max(outside) - start if outside else 0.0


def read_wrdata(path):
    """(time, value) pairs from an ngspice wrdata file of one vector."""
    samples = []
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            time, value = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise BenchError(f"{path} line {number}: not a time and a value: {line!r}") from None
        samples.append((time, value))
    if any(later[0] < earlier[0] for earlier, later in zip(samples, samples[1:])):
        raise BenchError(f"{path}: times out of order")
    return samples


def trial_codes(magnitude):
    """Magnitudes that the search tried, largest first, on its way to this one."""
    trials = []
    found = 0
    for bit in (16, 8, 4, 2, 1):
        trials.append(found | bit)
        if magnitude & bit:
            found |= bit
    return trials


def residual_parts(residual_mv, low_mv, high_mv, sensed_low_mv, sensed_high_mv, sens):
    """Split a residual into the rounding, the search's decision and the DAC, all in C.

    low and high are the held outputs at the two magnitudes either side of the result
    (the interval that the search picked), sensed the outputs that the comparator saw
    there just before its strobe. The rounding is what the half step would leave if
    zero lay in that interval, decision is what remains of its centre when zero lies
    outside (a comparator trip point or an unsettled output moved a decision), and dac
    is how far the half unit and the units used put the output from that centre.
    """
    values = (residual_mv, low_mv, high_mv, sensed_low_mv, sensed_high_mv, sens)
    if not all(math.isfinite(v) for v in values) or sens <= 0:
        raise BenchError(f"residual parts from {values}")
    if low_mv == high_mv:
        raise BenchError("the interval's two ends are at the same output")
    half_step = abs(high_mv - low_mv) / 2
    centre = (low_mv + high_mv) / 2
    rounding = max(-half_step, min(half_step, centre))
    settling = max(abs(sensed_low_mv - low_mv), abs(sensed_high_mv - high_mv))
    return {"half_step_c": half_step / sens,
            "rounding_c": rounding / sens,
            "decision_c": (centre - rounding) / sens,
            "dac_c": (residual_mv - centre) / sens,
            "settling_c": settling / sens}
