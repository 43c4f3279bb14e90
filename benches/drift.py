#!/usr/bin/env python3
"""Ambient drift: calibrate the whole circuit at 27 C, then hold that code from pins from -40 to 125 C."""
import sys

import hvbench as hb

CAL_TEMP = 27.0
TEMPS = (-40.0, 0.0, 27.0, 60.0, 95.0, 125.0)
RAMP = 1e-6
T_HOLD_READ = RAMP + 6e-6


def control(stop, read):
    return "\n".join([
        ".control", "set num_threads=1",
        "save v(vout) v(vmid) " + " ".join(f"v({p})" for p in hb.CODE_PINS),
        f"tran 10n {stop}",
        "let offset = v(vout) - v(vmid)",
        f"meas tran offset_v find offset at={read}",
        'echo "offset_v = $&offset_v"',
        *hb.pin_prints(read, "_pin"),
        ".endc"])


def main():
    corner = hb.Corner()
    cells = hb.hunvelt_cells(corner)
    expect = ["offset_v"] + [p + "_pin" for p in hb.CODE_PINS]

    _, code = hb.calibrate(corner, RAMP, "drift_calibrate", temp=CAL_TEMP)
    sign, magnitude, _ = code

    offsets = {}
    for temp in TEMPS:
        body = hb.hunvelt_circuit(corner, RAMP, trim=code) + "\n" + \
            control(T_HOLD_READ + 0.5e-6, T_HOLD_READ)
        name = f"drift_hold_{temp:+.0f}"
        held = hb.run_at(corner, temp, name, body, expect, cells=cells)
        applied = hb.read_code(held, corner.vdig, "_pin")
        if applied != code + (1,):
            raise hb.BenchError(f"at {temp} C the pins hold {applied}, not {code} with done")
        sens, _ = hb.sensitivity(corner, code, temp=temp, name=f"drift_sens_{temp:+.0f}")
        offsets[temp] = 1000 * held["offset_v"] / sens
        print(f"offset_c_at_{temp:+.0f}".replace("+", "p").replace("-", "m")
              + f" = {offsets[temp]:.5g}")

    print(f"cal_code = {(-1 if sign else 1) * magnitude}")
    print(f"drift_c_per_c = {hb.worst_drift(offsets, CAL_TEMP):.5g}")


if __name__ == "__main__":
    try:
        main()
    except hb.BenchError as error:
        print(f"drift bench failed: {error}", file=sys.stderr)
        sys.exit(1)
