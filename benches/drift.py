#!/usr/bin/env python3
"""Ambient drift: calibrate the whole circuit at 27 C, then hold that code from pins from -40 to 125 C."""
import os
import sys

import hvbench as hb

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
        raise hb.BenchError(f"{PLANT}={text!r} is not a number") from None
    offset = hb.InputOffset(hb.netlist_text(corner), celsius)
    print(f"planted_offset_c = {offset.celsius:+.4g}")
    print(f"planted_delvto_mv = {1000 * offset.volts:+.5g}")
    print(f"planted_devices = {len(offset.expect(PREFIX)) // 2}")
    return offset


def held_drift(corner, run, code, offset, fd):
    """Offset and gain of the held code at every temperature, printed, and the worst drift in C/C."""
    suffix = "_fd" if fd else ""
    calibrated_v = run["residual_fd_v" if fd else "residual_v"]
    offsets = {}
    for temp in TEMPS:
        label = f"{temp:+.0f}".replace("+", "p").replace("-", "m")
        sens, held_v = hb.held_sensitivity(corner, code, f"drift_hold{suffix}_{label}",
                                           calibrated_v=calibrated_v if temp == CAL_TEMP else None,
                                           temp=temp, offset=offset, fd=fd)
        offsets[temp] = 1000 * held_v / sens
        print(f"offset{suffix}_c_at_{label} = {offsets[temp]:.5g}")
        print(f"sens{suffix}_mv_per_c_at_{label} = {sens:.5g}")
        if temp == CAL_TEMP:
            gain = sens
    return hb.worst_drift(offsets, CAL_TEMP), gain


def main():
    corner = hb.Corner()

    # test stimulus only, never set in CI
    offset = planted_offset(corner)

    # The differential mode's row is judged at the corners only, so a mismatch sample
    # calibrates and holds the single-ended mode alone.
    both = corner.sample is None
    run, code = hb.calibrate(corner, RAMP, "drift_calibrate", temp=CAL_TEMP,
                             offset_cycle=5 if offset else None, offset=offset, fd_search=both)

    # Every temperature holds the code through trim_load in the whole circuit, the topology
    # of the calibration, because a mismatch sample draws its devices in netlist order and
    # an hv_afe deck would be another sample. The gain comes from the same held runs.
    drift, gain = held_drift(corner, run, code, offset, fd=False)
    if offset:
        print(f"offset_untrimmed_c = {1000 * run['untrimmed_v'] / gain:.5g}")
    print(f"cal_steps = {hb.steps_text(code)}")
    print(f"drift_c_per_c = {drift:.5g}")

    if both:
        code_fd = hb.fd_calibration(corner, run, RAMP, "drift_calibrate")
        drift_fd, gain_fd = held_drift(corner, run, code_fd, offset, fd=True)
        if offset:
            print(f"offset_untrimmed_fd_c = {1000 * run['untrimmed_fd_v'] / gain_fd:.5g}")
        print(f"cal_steps_fd = {hb.steps_text(code_fd)}")
        print(f"drift_fd_c_per_c = {drift_fd:.5g}")


if __name__ == "__main__":
    try:
        main()
    except hb.BenchError as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
