#!/usr/bin/env python3
"""Main function at transistor level: null hv_afe through its DAC from pins, then heat xqa by 2 C."""
import sys

from circuits import afe_circuit
from deck import BenchError, Corner, run_deck
from held import sensitivity
from measure import logic_level, sar_code, steps_text
from probes import afe_cells
from searches import mode_suffix

STROBE_AT = 4e-6
STEP_C = 2.0


def decision(corner, sign, magnitude, fd=False, pair=0):
    """One comparator decision: a strobe after the bias has settled, cmp read 300 ns later."""
    body = afe_circuit(corner, sign, magnitude, 0, 0, strobe_at=STROBE_AT, fd=int(fd), pair=pair)
    body += f"""
.control
set num_threads=1
tran 5n {STROBE_AT * 1e6 + 0.4}u
meas tran cmp_level find v(cmp) at={STROBE_AT * 1e6 + 0.3}u
echo "cmp_level = $&cmp_level"
.endc"""
    name = f"func_{'fd_' if fd else ''}{'pair1_' if pair else ''}s{sign}_m{magnitude}"
    figures = run_deck(corner, name, body, ["cmp_level"], cells=afe_cells(corner))
    return logic_level(figures["cmp_level"], corner.vdig)


def main():
    corner = Corner()
    for label, fd, pair in (("se", False, 0), ("fd", True, 0), ("pair1", False, 1), ("fd_pair1", True, 1)):
        suffix = mode_suffix(label)
        sign, magnitude = sar_code(lambda s, m: decision(corner, s, m, fd, pair))
        code = (sign, magnitude, 1)
        sens, null = sensitivity(corner, code, name=f"func_step{suffix}", step=STEP_C, fd=fd, pair=pair)
        # the single-ended output nulls against vmid, the differential one against voutn
        offset = null if fd else null - corner.vdd / 2
        print(f"null_steps{suffix} = {steps_text(code)}")
        print(f"null_offset{suffix}_mv = {1000 * offset:.4g}")
        print(f"step{suffix}_mv_per_c = {sens:.5g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"func bench failed: {error}", file=sys.stderr)
        sys.exit(1)
