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


def main():
    corner = hb.Corner()

    # test stimulus only, never set in CI
    offset = planted_offset(corner)
    run, code = hb.calibrate(corner, RAMP, "drift_calibrate", temp=CAL_TEMP,
                             offset_cycle=5 if offset else None, offset=offset)

    # Every temperature holds the code through trim_load in the whole circuit, the topology
    # of the calibration, because a mismatch sample draws its devices in netlist order and
    # an hv_afe deck would be another sample. The gain comes from the same held runs.
    offsets = {}
    gains = {}
    for temp in TEMPS:
        label = f"{temp:+.0f}".replace("+", "p").replace("-", "m")
        calibrated = run["residual_v"] if temp == CAL_TEMP else None
        sens, held_v = hb.held_sensitivity(corner, code, f"drift_hold_{label}", calibrated_v=calibrated,
                                           temp=temp, offset=offset)
        gains[temp] = sens
        offsets[temp] = 1000 * held_v / sens
        print(f"offset_c_at_{label} = {offsets[temp]:.5g}")
        print(f"sens_mv_per_c_at_{label} = {sens:.5g}")

    if offset:
        print(f"offset_untrimmed_c = {1000 * run['untrimmed_v'] / gains[CAL_TEMP]:.5g}")
    print(f"cal_steps = {hb.steps_text(code)}")
    print(f"drift_c_per_c = {hb.worst_drift(offsets, CAL_TEMP):.5g}")


if __name__ == "__main__":
    try:
        main()
    except hb.BenchError as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
