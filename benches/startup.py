#!/usr/bin/env python3
"""Bias start-up and calibration of the whole circuit from a 10 us supply ramp, in clock cycles."""
import sys

import hvbench as hb

RAMP = 10e-6
RESIDUAL_LIMIT_C = 0.3


def main():
    corner = hb.Corner()

    # power-up on either pair and in differential mode, each searching only what the pins
    # select at reset release
    cycles = {}
    for label, fd, pair in (("se", False, 0), ("pair1", False, 1), ("fd", True, 0)):
        suffix = hb.mode_suffix(label)
        run, codes = hb.calibrate(corner, RAMP, f"startup_cosim{suffix}", hb.power_up(label, fd=fd, pair=pair))
        sens, _ = hb.sensitivity(corner, codes[label], name=f"sens{suffix}", fd=fd, pair=pair)
        residual = abs(1000 * run[f"{label}_residual_v"] / sens)
        # a search that ran before the bias settled ends on time with a wrong code
        if residual > RESIDUAL_LIMIT_C:
            raise hb.BenchError(f"{label}: done came, but the residual is {residual:.3f} C")
        cycles[label] = hb.cycles_to_done(run["t_done_0"], RAMP)
        print(f"residual_{label}_c = {residual:.5g}")
        print(f"cal_cycles_{label} = {cycles[label]}")

    # With ena low at reset release the search still runs, and done rises on time and falls
    # on the next edge, when the sensor goes to sleep. The code is read while done is high.
    asleep = hb.power_up("asleep", read_after=0.25)
    finished = asleep.done[0][0]
    asleep.done.append((finished + 1.0, 0))
    asleep.end = finished + 2.0
    run, codes = hb.calibrate(corner, RAMP, "startup_cosim_asleep", asleep, ena=((0, 0),))
    cycles["asleep"] = hb.cycles_to_done(run["t_done_0"], RAMP)
    print(f"cal_steps_asleep = {hb.steps_text(codes['asleep'])}")
    print(f"cal_cycles_asleep = {cycles['asleep']}")

    print(f"cal_cycles = {max(cycles.values())}")


if __name__ == "__main__":
    try:
        main()
    except hb.BenchError as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
