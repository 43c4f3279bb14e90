#!/usr/bin/env python3
"""Bias start-up and calibration of the whole circuit from a 10 us supply ramp, in clock cycles."""
import sys

import hvbench as hb

RAMP = 10e-6
RESIDUAL_LIMIT_C = 0.3


def main():
    corner = hb.Corner()
    run, code = hb.calibrate(corner, RAMP, "startup_cosim")
    sens, _ = hb.sensitivity(corner, code)
    residual = abs(1000 * run["residual_v"] / sens)
    # a search that ran before the bias settled ends on time with a wrong code
    if residual > RESIDUAL_LIMIT_C:
        raise hb.BenchError(f"done came, but the residual is {residual:.3f} C")

    print(f"residual_c = {residual:.5g}")
    print(f"cal_cycles = {hb.cycles_to_done(run['t_done'], RAMP)}")


if __name__ == "__main__":
    try:
        main()
    except hb.BenchError as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
