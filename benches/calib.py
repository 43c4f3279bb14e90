#!/usr/bin/env python3
"""Self-calibration of the whole circuit, SAR in Icarus, from a 1 us supply ramp."""
import sys

import hvbench as hb

RAMP = 1e-6


def main():
    corner = hb.Corner()
    run, code = hb.calibrate(corner, RAMP, "calib_cosim", offset_cycle=5)
    sens, _ = hb.sensitivity(corner, code)

    print(f"cal_steps = {hb.steps_text(code)}")
    print(f"cal_cycles_seen = {hb.cycles_to_done(run['t_done'], RAMP)}")
    print(f"vout_after_done_mv = {1000 * run['residual_v']:.4g}")
    print(f"sens_mv_per_c = {sens:.5g}")
    print(f"offset_untrimmed_c = {1000 * run['untrimmed_v'] / sens:.5g}")
    print(f"residual_c = {abs(1000 * run['residual_v'] / sens):.5g}")


if __name__ == "__main__":
    try:
        main()
    except hb.BenchError as error:
        print(f"calib bench failed: {error}", file=sys.stderr)
        sys.exit(1)
