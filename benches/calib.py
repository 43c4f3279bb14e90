#!/usr/bin/env python3
"""Self-calibration of the whole circuit, SAR in Icarus, from a 1 us supply ramp."""
import os
import sys

import hvbench as hb

RAMP = 1e-6
PARTS = "HUNVELT_RESIDUAL_PARTS"


def print_parts(corner, run, code, sens):
    """The residual split into rounding, decision, DAC and settling, from held codes of this sample."""
    sign, magnitude, _ = code
    if magnitude == 31:
        raise hb.BenchError("the residual parts need an interval above the result, and 31 is full scale")
    trial_of = {0: 0}
    trial_of.update({trial: 1 + index for index, trial in enumerate(hb.trial_codes(magnitude))})
    trials = {"low": magnitude, "high": magnitude + 1}
    held = hb.held_points(corner, {label: ((sign, trial, 0), False, 0) for label, trial in trials.items()},
                          "calib_hold_ends", heat=False)
    ends = {}
    for label, trial in trials.items():
        ends[label] = 1000 * held[f"{label}_base_v"]
        ends[f"sensed_{label}"] = 1000 * run[f"sensed_{trial_of[trial]}_v"]
    parts = hb.residual_parts(1000 * run["se_residual_v"], ends["low"], ends["high"],
                              ends["sensed_low"], ends["sensed_high"], sens)
    for name, value in parts.items():
        print(f"part_{name} = {value:.5g}")


def main():
    corner = hb.Corner()
    parts = os.environ.get(PARTS) == "1"

    # hv_comp's own configuration runs the power-up search alone; a mismatch sample skips the
    # differential search of pair 1, whose row is judged at the corners only
    if "--single-ended" in sys.argv[1:]:
        plan = hb.power_up()
    else:
        plan = hb.SAMPLE_PLAN if corner.sample else hb.CORNER_PLAN
    run, codes = hb.calibrate(corner, RAMP, "calib_cosim", plan, sense="se" if parts else None)

    # the gain of this very sample in each mode, from held codes in a deck that draws the same devices
    points = {label: (codes[label], search.fd, search.pair) for label, search in plan.searches.items()}
    calibrated = {label: run[f"{label}_residual_v"] for label in plan.searches}
    held = hb.held_sensitivities(corner, points, "calib_hold", calibrated=calibrated)

    print(f"cal_cycles_seen = {hb.cycles_to_done(run['t_done_0'], RAMP)}")
    for label in ("se", "fd", "pair1", "fd_pair1"):
        if label not in plan.searches:
            continue
        sens, end = held[label][0], hb.mode_suffix(label)
        residual_mv = 1000 * run[f"{label}_residual_v"]
        print(f"cal_steps{end} = {hb.steps_text(codes[label])}")
        print(f"vout_after_done{end}_mv = {residual_mv:.4g}")
        if plan.searches[label].fd:
            print(f"common_mode{end}_mv = {1000 * run[f'common_{label}_v']:.4g}")
        print(f"sens{end}_mv_per_c = {sens:.5g}")
        print(f"offset_untrimmed{end}_c = {1000 * run[f'{label}_untrimmed_v'] / sens:.5g}")
        print(f"residual{end}_c = {abs(residual_mv / sens):.5g}")

    if "pair1" in plan.searches:
        settle, from_pin, step = hb.pair_step(corner, "calib_cosim", RAMP, plan)
        print(f"pair_step_mv = {1000 * step:.4g}")
        print(f"pair_step_settle_ns = {1e9 * settle:.4g}")
        print(f"pair_step_from_pin_us = {1e6 * from_pin:.4g}")
    if parts:
        print_parts(corner, run, codes["se"], held["se"][0])


if __name__ == "__main__":
    try:
        main()
    except hb.BenchError as error:
        print(f"calib bench failed: {error}", file=sys.stderr)
        sys.exit(1)
