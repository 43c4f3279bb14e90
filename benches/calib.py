#!/usr/bin/env python3
"""Self-calibration of the whole circuit, SAR in Icarus, from a 1 us supply ramp."""
import os
import sys

import hvbench as hb

RAMP = 1e-6
PARTS = "HUNVELT_RESIDUAL_PARTS"
SEARCH_CYCLES = range(5, 11)


def print_parts(corner, run, code, sens):
    """The residual split into rounding, decision, DAC and settling, from held codes of this sample."""
    sign, magnitude, _ = code
    if magnitude == 31:
        raise hb.BenchError("the residual parts need an interval above the result, and 31 is full scale")
    cycle_of = {0: 5}
    cycle_of.update({trial: 6 + index for index, trial in enumerate(hb.trial_codes(magnitude))})
    trials = {"low": magnitude, "high": magnitude + 1}
    held = hb.held_points(corner, {label: ((sign, trial, 0), False) for label, trial in trials.items()},
                          "calib_hold_ends", heat=False)
    ends = {}
    for label, trial in trials.items():
        ends[label] = 1000 * held[f"{label}_base_v"]
        ends[f"sensed_{label}"] = 1000 * run[f"sensed_{cycle_of[trial]}_v"]
    parts = hb.residual_parts(1000 * run["residual_v"], ends["low"], ends["high"],
                              ends["sensed_low"], ends["sensed_high"], sens)
    for name, value in parts.items():
        print(f"part_{name} = {value:.5g}")


def main():
    corner = hb.Corner()
    parts = os.environ.get(PARTS) == "1"
    both = "--single-ended" not in sys.argv[1:]
    run, code = hb.calibrate(corner, RAMP, "calib_cosim", offset_cycle=5,
                             sense_cycles=SEARCH_CYCLES if parts else (), fd_search=both)

    # the gain of this very sample in each mode, from held codes in a deck that draws the same devices
    points = {"se": (code, False)}
    calibrated = {"se": run["residual_v"]}
    if both:
        code_fd = hb.fd_calibration(corner, run, RAMP, "calib_cosim")
        points["fd"] = (code_fd, True)
        calibrated["fd"] = run["residual_fd_v"]
    held = hb.held_sensitivities(corner, points, "calib_hold", calibrated=calibrated)
    sens = held["se"][0]

    print(f"cal_steps = {hb.steps_text(code)}")
    print(f"cal_cycles_seen = {hb.cycles_to_done(run['t_done'], RAMP)}")
    print(f"vout_after_done_mv = {1000 * run['residual_v']:.4g}")
    print(f"sens_mv_per_c = {sens:.5g}")
    print(f"offset_untrimmed_c = {1000 * run['untrimmed_v'] / sens:.5g}")
    print(f"residual_c = {abs(1000 * run['residual_v'] / sens):.5g}")
    if parts:
        print_parts(corner, run, code, sens)
    if not both:
        return

    sens_fd = held["fd"][0]
    print(f"cal_steps_fd = {hb.steps_text(code_fd)}")
    print(f"vout_diff_after_done_mv = {1000 * run['residual_fd_v']:.4g}")
    print(f"common_mode_fd_mv = {1000 * run['common_fd_v']:.4g}")
    print(f"sens_fd_mv_per_c = {sens_fd:.5g}")
    print(f"offset_untrimmed_fd_c = {1000 * run['untrimmed_fd_v'] / sens_fd:.5g}")
    print(f"residual_fd_c = {abs(1000 * run['residual_fd_v'] / sens_fd):.5g}")


if __name__ == "__main__":
    try:
        main()
    except hb.BenchError as error:
        print(f"calib bench failed: {error}", file=sys.stderr)
        sys.exit(1)
