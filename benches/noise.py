#!/usr/bin/env python3
"""Input-referred noise of hv_afe from 1 Hz to 10 kHz, from .noise at a mid code."""
import math
import sys

import hvbench as hb

MID_CODE = (0, 16, 1)
BOLTZMANN = 1.380649e-23


def resistor_check(corner):
    """The kit's poly resistor must make its 4kTR noise here, or the total would read low."""
    body = f"""
iin 0 b dc 1u ac 1
xr b 0 0 sky130_fd_pr__res_high_po w=1.41 l=700
.control
set num_threads=1
op
let rr = v(b) / 1u
echo "res_ohm = $&rr"
noise v(b) iin dec 10 1 10k
setplot noise2
let nn = onoise_total
echo "res_noise_v = $&nn"
.endc"""
    figures = hb.run_deck(corner, "noise_resistor", body, ["res_ohm", "res_noise_v"], cells=())
    kelvin = corner.temp + 273.15
    expected = math.sqrt(4 * BOLTZMANN * kelvin * figures["res_ohm"] * (10e3 - 1))
    return figures["res_noise_v"] / expected


def main():
    corner = hb.Corner()
    ratio = resistor_check(corner)
    if not 0.8 < ratio < 1.25:
        raise hb.BenchError(f"res_high_po makes {ratio:.2f} of its 4kTR noise in .noise")

    body = hb.afe_circuit(corner, *MID_CODE, 1)
    body += """
.control
set num_threads=1
op
noise v(xafe.vo) vmid_source dec 20 1 10k
setplot noise2
let nn = onoise_total
echo "onoise_v = $&nn"
.endc"""
    figures = hb.run_deck(corner, "noise_afe", body, ["onoise_v"])
    if not math.isfinite(figures["onoise_v"]) or figures["onoise_v"] <= 0:
        raise hb.BenchError(f"output noise reads {figures['onoise_v']}")
    sens, _ = hb.sensitivity(corner, MID_CODE, name="noise_sens")
    print(f"sens_mv_per_c = {sens:.5g}")
    print(f"onoise_uv_rms = {1e6 * figures['onoise_v']:.5g}")
    print(f"noise_c_rms = {1000 * figures['onoise_v'] / sens:.5g}")


if __name__ == "__main__":
    try:
        main()
    except hb.BenchError as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
