#!/usr/bin/env python3
"""Ambient drift: calibrate the whole circuit at 27 C, then hold that code from pins from -40 to 125 C."""
import os
import sys

import hvbench as hb

CAL_TEMP = 27.0
TEMPS = (-40.0, 0.0, 27.0, 60.0, 95.0, 125.0)
RAMP = 1e-6
T_HOLD_READ = RAMP + 6e-6
PLANT = "HUNVELT_PLANTED_OFFSET_C"
PREFIX = "xdut.xafe.xcore"
HOLD_AGREEMENT_C = 0.01


def control(stop, read, offset):
    return "\n".join([
        ".control", "set num_threads=1",
        *(offset.lines(PREFIX) if offset else []),
        "save v(vout) v(vmid) " + " ".join(f"v({p})" for p in hb.CODE_PINS),
        f"tran 10n {stop}",
        "let offset = v(vout) - v(vmid)",
        f"meas tran offset_v find offset at={read}",
        'echo "offset_v = $&offset_v"',
        *hb.pin_prints(read, "_pin"),
        ".endc"])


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
    cells = hb.hunvelt_cells(corner)
    expect = ["offset_v"] + [p + "_pin" for p in hb.CODE_PINS]

    # test stimulus only, never set in CI
    offset = planted_offset(corner)
    if offset:
        expect += offset.expect(PREFIX)
    run, code = hb.calibrate(corner, RAMP, "drift_calibrate", temp=CAL_TEMP,
                             offset_cycle=5 if offset else None, offset=offset)

    # The code goes back in through trim_load once, at the calibration temperature. Over
    # temperature the same code is held from the pins of hv_afe, whose operating point is
    # the settled state of that transient and costs a second instead of a minute.
    body = hb.hunvelt_circuit(corner, RAMP, trim=code) + "\n" + \
        control(T_HOLD_READ + 0.5e-6, T_HOLD_READ, offset)
    held = hb.run_at(corner, CAL_TEMP, "drift_hold", body, expect, cells=cells)
    if offset:
        offset.check(held, "drift_hold")
    applied = hb.read_code(held, corner.vdig, "_pin")
    if applied != code + (1,):
        raise hb.BenchError(f"through trim_load the pins hold {applied}, not {code} with done")

    offsets = {}
    gains = {}
    for temp in TEMPS:
        sens, vout = hb.sensitivity(corner, code, temp=temp, name=f"drift_sens_{temp:+.0f}", offset=offset)
        gains[temp] = sens
        offsets[temp] = 1000 * (vout - corner.vdd / 2) / sens
        print(f"offset_c_at_{temp:+.0f}".replace("+", "p").replace("-", "m")
              + f" = {offsets[temp]:.5g}")

    # the trimmed transient and the operating point must agree at 27 C
    hold_c = 1000 * held["offset_v"] / gains[CAL_TEMP]
    print(f"offset_c_held = {hold_c:.5g}")
    if abs(hold_c - offsets[CAL_TEMP]) > HOLD_AGREEMENT_C:
        raise hb.BenchError(f"held transient reads {hold_c:.4f} C, the operating point "
                            f"{offsets[CAL_TEMP]:.4f} C")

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
