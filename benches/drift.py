#!/usr/bin/env python3
"""Ambient drift: calibrate the whole circuit at 27 C, then hold that code from -40 to 125 C."""
import os
import sys

from deck import BenchError, Corner
from held import held_sensitivities
from measure import steps_text, worst_drift
from probes import InputOffset, netlist_text
from searches import SAMPLE_PLAN, calibrate, mode_suffix, power_up

CAL_TEMP = 27.0
TEMPS = (-40.0, 0.0, 27.0, 60.0, 95.0, 125.0)
RAMP = 1e-6
PLANT = "HUNVELT_PLANTED_OFFSET_C"
PREFIX = "xdut.xafe.xcore"


def planted_offset(corner):
    """The input offset that make drift-fullscale asks for, or None."""
    text = os.environ.get(PLANT)
    if text is None:
        print("planted_offset_c = 0")
        return None
    try:
        celsius = float(text)
    except ValueError:
        raise BenchError(f"{PLANT}={text!r} is not a number") from None
    offset = InputOffset(netlist_text(corner), celsius)
    print(f"planted_offset_c = {offset.celsius:+.4g}")
    print(f"planted_delvto_mv = {1000 * offset.volts:+.5g}")
    print(f"planted_devices = {len(offset.expect(PREFIX)) // 2}")
    return offset


def main():
    corner = Corner()

    # test stimulus only, never set in CI
    offset = planted_offset(corner)

    # The rows of the other modes are judged at the corners only, so a mismatch sample
    # calibrates and holds the single-ended mode on pair 0 alone.
    plan = power_up() if corner.sample else SAMPLE_PLAN
    run, codes = calibrate(corner, RAMP, "drift_calibrate", plan, temp=CAL_TEMP, offset=offset)
    points = {label: (codes[label], search.fd, search.pair) for label, search in plan.searches.items()}
    calibrated = {label: run[f"{label}_residual_v"] for label in plan.searches}

    # Every temperature holds the calibrated codes in the whole circuit, whose devices a
    # mismatch sample draws in netlist order, so that an hv_afe deck would be another
    # sample. The gain at each temperature comes from the same deck.
    offsets = {label: {} for label in points}
    gains = {label: {} for label in points}
    for temp in TEMPS:
        name = f"{temp:+.0f}".replace("+", "p").replace("-", "m")
        held = held_sensitivities(corner, points, f"drift_hold_{name}", temp=temp, offset=offset,
                                  calibrated=calibrated if temp == CAL_TEMP else None)
        for label, (sens, held_v) in held.items():
            end = mode_suffix(label)
            gains[label][temp] = sens
            offsets[label][temp] = 1000 * held_v / sens
            print(f"offset{end}_c_at_{name} = {offsets[label][temp]:.5g}")
            print(f"sens{end}_mv_per_c_at_{name} = {sens:.5g}")

    for label, (held_code, _, _) in points.items():
        end = mode_suffix(label)
        if offset:
            untrimmed = run[f"{label}_untrimmed_v"] / gains[label][CAL_TEMP]
            print(f"offset_untrimmed{end}_c = {1000 * untrimmed:.5g}")
        print(f"cal_steps{end} = {steps_text(held_code)}")
        print(f"drift{end}_c_per_c = {worst_drift(offsets[label], CAL_TEMP):.5g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
