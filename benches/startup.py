#!/usr/bin/env python3
"""Bias start-up and calibration of the whole circuit from a 10 us supply ramp, in clock cycles."""
import sys

import hvbench as hb

RAMP = 10e-6
RESIDUAL_LIMIT_C = 0.3


def main():
    corner = hb.Corner()

    # power-up on either pair, each searching only the pair selected at reset release
    cycles = {}
    for pair in (0, 1):
        label = "pair1" if pair else "se"
        run, codes = hb.calibrate(corner, RAMP, f"startup_cosim{hb.mode_suffix(label)}",
                                  hb.power_up(label, pair=pair))
        sens, _ = hb.sensitivity(corner, codes[label], name=f"sens{hb.mode_suffix(label)}", pair=pair)
        residual = abs(1000 * run[f"{label}_residual_v"] / sens)
        # a search that ran before the bias settled ends on time with a wrong code
        if residual > RESIDUAL_LIMIT_C:
            raise hb.BenchError(f"pair {pair}: done came, but the residual is {residual:.3f} C")
        cycles[pair] = hb.cycles_to_done(run["t_done_0"], RAMP)
        print(f"residual_pair{pair}_c = {residual:.5g}")
        print(f"cal_cycles_pair{pair} = {cycles[pair]}")

    print(f"cal_cycles = {max(cycles.values())}")


if __name__ == "__main__":
    try:
        main()
    except hb.BenchError as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
