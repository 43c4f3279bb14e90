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


def control(stop, read, offset):
    return "\n".join([
        ".control", "set num_threads=1",
        *(offset.lines(PREFIX) if offset else []),
        "save v(vout) v(vmid) " + " ".join(f"v({p})" for p in hb.CODE_PINS),
        # the held code makes no comparator decision, so a step of 25 ns reads the same offset
        f"tran 25n {stop}",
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

    # Every temperature holds the code through trim_load in the whole circuit, the topology
    # of the calibration, because a mismatch sample draws its devices in netlist order and
    # an hv_afe deck would be another sample. Only the gain comes from the hv_afe deck.
    offsets = {}
    gains = {}
    for temp in TEMPS:
        body = hb.hunvelt_circuit(corner, RAMP, trim=code) + "\n" + \
            control(T_HOLD_READ + 0.5e-6, T_HOLD_READ, offset)
        name = f"drift_hold_{temp:+.0f}"
        held = hb.run_at(corner, temp, name, body, expect, cells=cells)
        if offset:
            offset.check(held, name)
        applied = hb.read_code(held, corner.vdig, "_pin")
        if applied != code + (1,):
            raise hb.BenchError(f"at {temp} C the pins hold {applied}, not {code} with done")
        sens, _ = hb.sensitivity(corner, code, temp=temp, name=f"drift_sens_{temp:+.0f}", offset=offset)
        gains[temp] = sens
        offsets[temp] = 1000 * held["offset_v"] / sens
        print(f"offset_c_at_{temp:+.0f}".replace("+", "p").replace("-", "m")
              + f" = {offsets[temp]:.5g}")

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
