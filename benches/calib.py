#!/usr/bin/env python3
"""Self-calibration of the whole circuit, SAR in Icarus, from a 1 us supply ramp."""
import os
import sys

from circuits import cycles_to_done
from deck import BenchError, Corner
from held import carry_residuals, held_points, held_sensitivities
from measure import residual_parts, steps_text, trial_codes
from searches import CORNER_PLAN, SAMPLE_PLAN, calibrate, mode_suffix, pair_step, power_up

RAMP = 1e-6
PARTS = "HUNVELT_RESIDUAL_PARTS"

# a die whose offset lies just under the first trial, where an unsettled trial keeps the MSB
CARRY_STEPS = (15.7, -15.7)


def print_parts(corner, run, plan, codes, held):
    """Each search's residual split into rounding, decision, DAC and settling, from held codes of this sample."""
    for label in ("se", "fd"):
        search = plan.searches[label]
        sign, magnitude, _ = codes[label]
        if magnitude == 31:
            raise BenchError("the residual parts need an interval above the result, and 31 is full scale")
        trial_of = {0: 0}
        trial_of.update({trial: 1 + index for index, trial in enumerate(trial_codes(magnitude))})
        trials = {"low": magnitude, "high": magnitude + 1}
        ends = held_points(corner, {end: ((sign, trial, 0), search.fd, search.pair) for end, trial in trials.items()},
                           f"calib_hold_ends_{label}", heat=False)
        levels = {}
        for end, trial in trials.items():
            levels[end] = 1000 * ends[f"{end}_base_v"]
            # the comparator saw the core output, which the output stage follows one to one at DC
            sensed = run[f"{label}_sensed_{trial_of[trial]}_v"] if trial in trial_of else ends[f"{end}_core_v"]
            levels[f"sensed_{end}"] = 1000 * (sensed - ends[f"{end}_core_v"] + ends[f"{end}_base_v"])
        parts = residual_parts(1000 * run[f"{label}_residual_v"], levels["low"], levels["high"],
                               levels["sensed_low"], levels["sensed_high"], held[label][0])
        for name, value in parts.items():
            print(f"part{mode_suffix(label)}_{name} = {value:.5g}")


def strobe_errors(corner, run, plan, codes):
    """Each search's largest gap between the comparator's input just before a strobe and the
    settled input at that trial's code, in steps of the search's own DAC.

    The step is a sixteenth of the settled move from code 0 to the first trial.
    """
    points = {}
    for label, search in plan.searches.items():
        sign, magnitude, _ = codes[label]
        trials = [(0, 0, 0)] + [(sign, trial, 0) for trial in trial_codes(magnitude)]
        points.update({f"{label}_t{index}": (code, search.fd, search.pair) for index, code in enumerate(trials)})
    held = held_points(corner, points, "calib_hold_trials", heat=False)

    errors = {}
    for label in plan.searches:
        settled = [held[f"{label}_t{index}_core_v"] for index in range(6)]
        step = abs(settled[1] - settled[0]) / 16
        if not step > 0:
            raise BenchError(f"{label}: no step between code 0 and the first trial")
        gaps = [abs(run[f"{label}_sensed_{index}_v"] - settled[index]) / step for index in range(6)]
        worst = max(range(6), key=lambda index: gaps[index])
        errors[label] = gaps[worst]
        print(f"strobe_error_{label}_steps = {gaps[worst]:.4g}")
        print(f"strobe_worst_trial_{label} = {worst}")
    print(f"strobe_error_steps = {max(errors.values()):.4g}")


def main():
    corner = Corner()
    parts = os.environ.get(PARTS) == "1"

    # hv_comp's and hv_cmpsel's own configurations run one power-up search alone; a mismatch
    # sample skips the differential search of pair 1, whose row is judged at the corners only
    alone = {"--single-ended", "--differential"} & set(sys.argv[1:])
    if "--single-ended" in alone:
        plan = power_up()
    elif "--differential" in alone:
        plan = power_up("fd", fd=True)
    else:
        plan = SAMPLE_PLAN if corner.sample else CORNER_PLAN
    # the nominal die at each corner also has the input at every strobe compared with its settled value
    sense = () if corner.sample and not parts else ("se", "fd") if corner.sample else tuple(plan.searches)
    run, codes = calibrate(corner, RAMP, "calib_cosim", plan, sense=sense)

    # the gain of this very sample in each mode, from held codes in a deck that draws the same devices
    points = {label: (codes[label], search.fd, search.pair) for label, search in plan.searches.items()}
    calibrated = {label: run[f"{label}_residual_v"] for label in plan.searches}
    held = held_sensitivities(corner, points, "calib_hold", calibrated=calibrated)

    print(f"cal_cycles_seen = {cycles_to_done(run['t_done_0'], RAMP)}")
    for label in ("se", "fd", "pair1", "fd_pair1"):
        if label not in plan.searches:
            continue
        sens, end = held[label][0], mode_suffix(label)
        residual_mv = 1000 * run[f"{label}_residual_v"]
        print(f"cal_steps{end} = {steps_text(codes[label])}")
        print(f"vout_after_done{end}_mv = {residual_mv:.4g}")
        if plan.searches[label].fd:
            print(f"common_mode{end}_mv = {1000 * run[f'common_{label}_v']:.4g}")
        print(f"sens{end}_mv_per_c = {sens:.5g}")
        print(f"offset_untrimmed{end}_c = {1000 * run[f'{label}_untrimmed_v'] / sens:.5g}")
        print(f"residual{end}_c = {abs(residual_mv / sens):.5g}")

    if "pair1" in plan.searches:
        settle, from_pin, step = pair_step(corner, "calib_cosim", RAMP, plan)
        print(f"pair_step_mv = {1000 * step:.4g}")
        print(f"pair_step_settle_ns = {1e9 * settle:.4g}")
        print(f"pair_step_from_pin_us = {1e6 * from_pin:.4g}")
    if not corner.sample:
        strobe_errors(corner, run, plan, codes)
        if not alone:
            worst = carry_residuals(corner, RAMP, CARRY_STEPS)
            print(f"residual_carry_c = {worst:.4g}")
    if parts:
        print_parts(corner, run, plan, codes, held)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"calib bench failed: {error}", file=sys.stderr)
        sys.exit(1)
