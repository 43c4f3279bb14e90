#!/usr/bin/env python3
"""Analog supply current of the whole circuit, averaged over 10 us after calibration."""
import sys

from circuits import CODE_PINS, hunvelt_cells, hunvelt_circuit, pin_prints, read_code
from deck import BenchError, Corner, run_deck
from measure import logic_level
from searches import power_up, requested

RAMP = 1e-6
T_FROM = RAMP + (power_up().searches["se"].done + 1.0) * 1e-6
T_TO = T_FROM + 10e-6

# then fd and a cal_req, and the same window once the differential searches of both pairs are done
FD_AT = T_TO + 0.25e-6
REQUEST_AT = T_TO + 0.75e-6
T_FROM_FD = RAMP + (requested(("fd", "fd_pair1"), True, (REQUEST_AT - RAMP) * 1e6)[1] + 1.75) * 1e-6
T_TO_FD = T_FROM_FD + 10e-6


def main():
    corner = Corner()
    body = hunvelt_circuit(corner, RAMP, fd=[(0, 0), (FD_AT, 1)], requests=(REQUEST_AT,))
    windows = {"": (T_FROM, T_TO), "_fd": (T_FROM_FD, T_TO_FD)}
    lines = [".control", "set num_threads=1",
             "save i(vsupply) v(xdut.fd_mode) " + " ".join(f"v({p})" for p in CODE_PINS),
             f"tran 10n {T_TO_FD + 0.2e-6}"]
    expect = []
    for mode, (start, end) in windows.items():
        lines += [f"meas tran supply{mode}_a avg i(vsupply) from={start} to={end}",
                  f'echo "supply{mode}_a = $&supply{mode}_a"',
                  f"meas tran fd_mode{mode} find v(xdut.fd_mode) at={start}",
                  f'echo "fd_mode{mode} = $&fd_mode{mode}"',
                  *pin_prints(start, f"{mode}_from"), *pin_prints(end, f"{mode}_to")]
        expect += [f"supply{mode}_a", f"fd_mode{mode}"]
        expect += [p + mode + s for p in CODE_PINS for s in ("_from", "_to")]
    body += "\n" + "\n".join(lines + [".endc"])
    # reset is held until the ramp ends, so a retried step there cannot change a decision
    run = run_deck(corner, "idd_cosim", body, expect, cells=hunvelt_cells(corner), quiet_before=RAMP)

    for mode in windows:
        if logic_level(run[f"fd_mode{mode}"], corner.vdig) != int(mode == "_fd"):
            raise BenchError(f"fd_sel is not {int(mode == '_fd')} in the window{mode}")
        for end in ("_from", "_to"):
            done = read_code(run, corner.vdig, mode + end)[3]
            if not done:
                raise BenchError(f"done is low at the window{mode}'s {end[1:]}")
        print(f"ivdda{mode}_ua = {-1e6 * run[f'supply{mode}_a']:.5g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"idd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
