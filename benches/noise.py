#!/usr/bin/env python3
"""Input-referred noise of hv_afe from 1 Hz to 10 kHz, from .noise at a mid code."""
import math
import re
import sys

from circuits import afe_circuit
from deck import BenchError, Corner, run_deck
from held import sensitivity
from probes import afe_cells
from searches import mode_suffix

MID_CODE = (0, 16, 1)
BOLTZMANN = 1.380649e-23
TOTAL = "onoise_total"
NEGATIVE_LIMIT_PCT = 1.0
SUMMARY = re.compile(r"^(onoise_total\S*)\s*=\s*(\S+)$")


def device_noise(log_text):
    """Integrated output noise power of each device, and the total, from a sqrnoise summary.

    ngspice prints each device and then each of its generators under the device's
    name plus a suffix, so an entry whose name extends another's is not counted twice.
    """
    values = {}
    for line in log_text.splitlines():
        match = SUMMARY.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"{name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} = {text}")
        values[name] = value
    if TOTAL not in values:
        raise BenchError(f"no {TOTAL} in the noise summary")
    total = values.pop(TOTAL)

    devices = {}
    for name, value in values.items():
        cuts = [index for index, char in enumerate(name) if char in "._" and index > len(TOTAL)]
        if not any(name[:index] in values for index in cuts):
            devices[name[len(TOTAL) + 1:]] = value
    if not devices:
        raise BenchError("no device in the noise summary")
    summed = sum(devices.values())
    if not math.isclose(summed, total, rel_tol=1e-3):
        raise BenchError(f"devices sum to {summed:.4e} V^2 and the total is {total:.4e} V^2")
    return devices, total


def negative_share(devices, total):
    """Percent of the total noise power that negative devices take away, and those devices, worst first."""
    if total <= 0:
        raise BenchError(f"total output noise power {total:.4e} V^2")
    negative = {name: value for name, value in devices.items() if value < 0}
    return 100 * abs(sum(negative.values())) / total, sorted(negative, key=negative.get)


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
    figures = run_deck(corner, "noise_resistor", body, ["res_ohm", "res_noise_v"], cells=())
    kelvin = corner.temp + 273.15
    expected = math.sqrt(4 * BOLTZMANN * kelvin * figures["res_ohm"] * (10e3 - 1))
    return figures["res_noise_v"] / expected


def check_resistor_noise(corner):
    ratio = resistor_check(corner)
    if not 0.8 < ratio < 1.25:
        raise BenchError(f"res_high_po makes {ratio:.2f} of its 4kTR noise in .noise")


def afe_deck(corner, code, spectrum=None, fd=False, pair=0):
    """.noise of hv_afe from vmid to the core output at a code held from pins, optionally writing the spectrum.

    The output is vo, or vo - von with fd. sqrnoise keeps a device's negative power as a
    number, where the rms form gives nan.
    """
    output = "v(xafe.vo, xafe.von)" if fd else "v(xafe.vo)"
    lines = [afe_circuit(corner, *code, 1, fd=int(fd), pair=pair), ".control", "set num_threads=1", "set sqrnoise",
             "op", f"noise {output} vmid_source dec 20 1 10k 1"]
    if spectrum:
        lines += ["setplot noise1", f"wrdata {spectrum} onoise_spectrum"]
    lines += ["setplot noise2", "let nn = sqrt(onoise_total)", 'echo "onoise_v = $&nn"', "print all", ".endc"]
    return "\n".join(lines)


def afe_noise(corner, code, name, spectrum=None, fd=False, pair=0):
    """Output noise of hv_afe from 1 Hz to 10 kHz in V rms, and each device's power with the total."""
    figures = run_deck(corner, name, afe_deck(corner, code, spectrum, fd, pair), ["onoise_v"], cells=afe_cells(corner))
    if not math.isfinite(figures["onoise_v"]) or figures["onoise_v"] <= 0:
        raise BenchError(f"output noise reads {figures['onoise_v']}")
    devices, total = device_noise((corner.dir / f"{name}.log").read_text())
    if not math.isclose(math.sqrt(total), figures["onoise_v"], rel_tol=1e-6):
        raise BenchError(f"summary total {total:.4e} V^2 against onoise_v {figures['onoise_v']:.4e} V")
    return figures["onoise_v"], devices, total


def main():
    corner = Corner()
    check_resistor_noise(corner)
    for label, fd, pair in (("se", False, 0), ("fd", True, 0), ("pair1", False, 1)):
        suffix = mode_suffix(label)
        onoise_v, devices, total = afe_noise(corner, MID_CODE, f"noise_afe{suffix}", fd=fd, pair=pair)
        negative_pct, worst = negative_share(devices, total)

        sens, _ = sensitivity(corner, MID_CODE, name=f"noise_sens{suffix}", fd=fd, pair=pair)
        print(f"sens{suffix}_mv_per_c = {sens:.5g}")
        print(f"onoise{suffix}_uv_rms = {1e6 * onoise_v:.5g}")
        print(f"noise{suffix}_c_rms = {1000 * onoise_v / sens:.5g}")
        print(f"noise{suffix}_negative_pct = {negative_pct:.4g}")
        if negative_pct > NEGATIVE_LIMIT_PCT:
            shares = ", ".join(f"{name} {100 * devices[name] / total:.3g} %" for name in worst[:8])
            raise BenchError(f"negative device noise takes {negative_pct:.3g} % of the total "
                             f"(limit {NEGATIVE_LIMIT_PCT} %): {shares}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"noise bench failed: {error}", file=sys.stderr)
        sys.exit(1)
