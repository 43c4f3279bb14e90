#!/usr/bin/env python3
"""Analog supply current of the whole circuit, averaged over 10 us after calibration."""
import sys

import hvbench as hb

RAMP = 1e-6
T_FROM = RAMP + 11.5e-6
T_TO = T_FROM + 10e-6


def main():
    corner = hb.Corner()
    body = hb.hunvelt_circuit(corner, RAMP)
    body += "\n" + "\n".join([
        ".control", "set num_threads=1",
        "save i(vsupply) " + " ".join(f"v({p})" for p in hb.CODE_PINS),
        f"tran 10n {T_TO + 0.2e-6}",
        f"meas tran supply_a avg i(vsupply) from={T_FROM} to={T_TO}",
        'echo "supply_a = $&supply_a"',
        *hb.pin_prints(T_FROM, "_from"),
        *hb.pin_prints(T_TO, "_to"),
        ".endc"])
    expect = ["supply_a"] + [p + s for p in hb.CODE_PINS for s in ("_from", "_to")]
    run = hb.run_deck(corner, "idd_cosim", body, expect, cells=hb.hunvelt_cells(corner))

    for suffix in ("_from", "_to"):
        done = hb.read_code(run, corner.vdig, suffix)[3]
        if not done:
            raise hb.BenchError(f"done is low at the window's {suffix[1:]}")
    print(f"ivdda_ua = {-1e6 * run['supply_a']:.5g}")


if __name__ == "__main__":
    try:
        main()
    except hb.BenchError as error:
        print(f"idd bench failed: {error}", file=sys.stderr)
        sys.exit(1)
