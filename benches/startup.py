#!/usr/bin/env python3
"""Bias start-up and calibration of the whole circuit from a 10 us supply ramp, in clock cycles."""
import sys

from circuits import CODE_PINS, cycles_to_done, hunvelt_cells, hunvelt_circuit, pin_prints, read_code
from deck import BenchError, Corner, run_deck
from held import sensitivity
from measure import logic_level, steps_text
from searches import SEARCH_RELTOL, calibrate, mode_suffix, power_up

RAMP = 10e-6
RESIDUAL_LIMIT_C = 0.3


def asleep_power_up(corner, awake_code):
    """Cycles from the supplies being final to the end of a power-up search with ena low."""
    search = power_up().searches["se"]
    end = RAMP + (search.done + 2.0) * 1e-6
    body = hunvelt_circuit(corner, RAMP, ena=((0, 0),))
    lines = [".control", "set num_threads=1", f"option reltol={SEARCH_RELTOL}",
             "save v(done) v(xdut.ena_mode) " + " ".join(f"v({pin})" for pin in CODE_PINS),
             f"tran 10n {end}",
             f"meas tran t_sleep when v(xdut.ena_mode)={corner.vdig / 2} fall=1",
             'echo "t_sleep = $&t_sleep"',
             "meas tran done_high max v(done)",
             'echo "done_high = $&done_high"',
             *pin_prints(end - 0.5e-6, "_asleep"), ".endc"]
    expect = ["t_sleep", "done_high"] + [pin + "_asleep" for pin in CODE_PINS]
    # reset is held until the ramp ends, so a retried step there cannot change a decision
    run = run_deck(corner, "startup_cosim_asleep", body + "\n" + "\n".join(lines), expect, quiet_before=RAMP,
                   cells=hunvelt_cells(corner))
    if logic_level(run["done_high"], corner.vdig):
        raise BenchError("done rose during a power-up with ena low")
    sign, magnitude, half, _ = read_code(run, corner.vdig, "_asleep")
    if (sign, magnitude, half) != tuple(awake_code):
        raise BenchError(f"asleep, the pins show {(sign, magnitude, half)}, not the code "
                         f"{tuple(awake_code)} of the same power-up with ena high")
    print(f"cal_steps_asleep = {steps_text((sign, magnitude, half))}")
    return cycles_to_done(run["t_sleep"], RAMP)


def main():
    corner = Corner()

    # power-up on either pair and in differential mode, each searching only what the pins
    # select at reset release
    cycles, codes_of = {}, {}
    for label, fd, pair in (("se", False, 0), ("pair1", False, 1), ("fd", True, 0)):
        suffix = mode_suffix(label)
        run, codes = calibrate(corner, RAMP, f"startup_cosim{suffix}", power_up(label, fd=fd, pair=pair))
        sens, _ = sensitivity(corner, codes[label], name=f"sens{suffix}", fd=fd, pair=pair)
        residual = abs(1000 * run[f"{label}_residual_v"] / sens)
        # a search that ran before the bias settled ends on time with a wrong code
        if residual > RESIDUAL_LIMIT_C:
            raise BenchError(f"{label}: done came, but the residual is {residual:.3f} C")
        cycles[label] = cycles_to_done(run["t_done_0"], RAMP)
        codes_of[label] = codes[label]
        print(f"residual_{label}_c = {residual:.5g}")
        print(f"cal_cycles_{label} = {cycles[label]}")

    # With ena low at reset release the search still runs, and ends straight into sleep: done
    # stays low, ena_sel falls on the edge that ends the search, and the code pins show the kept code.
    cycles["asleep"] = asleep_power_up(corner, codes_of["se"])
    print(f"cal_cycles_asleep = {cycles['asleep']}")

    print(f"cal_cycles = {max(cycles.values())}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"startup bench failed: {error}", file=sys.stderr)
        sys.exit(1)
