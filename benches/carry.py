#!/usr/bin/env python3
"""Power-up searches with input offsets planted just under other trial sizes (make carry)."""
import os
import sys

from deck import BenchError, Corner
from held import carry_residuals

RAMP = 1e-6
STEPS = "HUNVELT_CARRY_STEPS"


def main():
    corner = Corner()
    text = os.environ.get(STEPS, "7.7,23.7")
    try:
        sizes = [float(word) for word in text.split(",")]
    except ValueError:
        raise BenchError(f"{STEPS}={text!r} is not a list of numbers") from None
    targets = tuple(sign * size for size in sizes for sign in (1, -1))
    print(f"residual_carry_c = {carry_residuals(corner, RAMP, targets):.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"carry bench failed: {error}", file=sys.stderr)
        sys.exit(1)
