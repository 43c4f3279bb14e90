#!/usr/bin/env python3
"""Bias bench: hv_bias start-up from a fast or slow supply ramp, then its sleep current and wake,
on the netlist that signoff hands over.

The extracted netlist renumbers devices and may list a drain as the source, so the probed
devices are found by the nets they touch. ngspice gives a BSIM4 device's [id] in the direction
that its channel current flows, whichever channel net the netlist lists first, so the probes
take it as it is.
"""
import math
import os
import pathlib
import re
import sys

from deck import BenchError, Corner, run_deck
from probes import subckt_elements

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
DEFAULT_RAMP = 1e-6
SETTLE_BAND = 0.01
SETTLE_TAIL = 5e-6
NOT_SETTLED_US = 1000.0

# sleep and wake: powered up awake, then asleep, then woken
# follow floats in sleep and the current through its follower is still falling 20 us after the
# edge, so the window before the last one is printed as well, to show the trend.
SLEEP_RAMP = 1e-6
SLEEP_AT = 15e-6
SLEEP_TIME = 20e-6
SLEEP_WINDOW = 4e-6
ENA_EDGE = 10e-9
WAKE_RUN = 30e-6
WAKE_BAND = 0.005

# probed devices: the channel current from the first net to the second
PROBES = {
    "ib": [("vbn", "vbn", "vss")],
    "idac": [("follow", "vbd", "rdtop"), ("vbn", "vbd", "vss")],
    "istart": [("startup", "pgate", "inject")],
}

CIRCUIT = """
* supply ramp through a small source impedance
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdda 10
vbiasmeter vdda vdda_bias 0

xbias vdda_bias 0 vbp vbn vbd {ena} hv_bias

* vbp load: replica pair device and 12 hv_core mirrors
* The replica's gate and drain nodes ramp with the supply so that no junction is forward biased before vdda is up.
xpfeed replica_source vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xreplica replica_drain replica_gate replica_source replica_source sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29 as=29 pd=200.58 ps=200.58
vrepgate replica_gate_source 0 pwl(0 0 {ramp} 0.72)
rrepgate replica_gate_source replica_gate 1k
vrepdrain replica_drain 0 pwl(0 0 {ramp} 1.2)
xmirrors1 vdda vbp mirror_out bias_mirror4
xmirrors2 vdda vbp mirror_out bias_mirror4
xmirrors3 vdda vbp mirror_out bias_mirror4
vmirrorout mirror_out 0 pwl(0 0 {ramp} 0.8)

* vbn load: comparator preamp tail
xtail1 tail vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail2 tail vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
vtail tail 0 pwl(0 0 {ramp} 0.6)

* vbd load: 64 DAC sub-devices, one step of 2 into the meter and the rest into the dump
xdacstep1 dac_step vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacstep2 dac_step vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdacrest1 vdda vbd dac_dump bias_dac8
xdacrest2 vdda vbd dac_dump bias_dac8
xdacrest3 vdda vbd dac_dump bias_dac8
xdacrest4 vdda vbd dac_dump bias_dac8
xdacrest5 vdda vbd dac_dump bias_dac8
xdacrest6 vdda vbd dac_dump bias_dac8
xdacrest7 vdda vbd dac_dump bias_dac8
xdacrest8 vdda vbd dac_dump bias_dac6
* vbd wiring inside the drawn hv_core, from its extraction (860 fF, 751 fF of it to vdda)
cwire_vbd vbd vdda 0.86p
vdacstep dac_step 0 pwl(0 0 {ramp} 1.0)
vdacdump dac_dump 0 pwl(0 0 {ramp} 1.0)

.subckt bias_mirror4 vdda vbp out
xm1 out vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm2 out vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm3 out vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm4 out vbp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends bias_mirror4

.subckt bias_dac8 vdda vbd out
xm1 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm7 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm8 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_dac8

.subckt bias_dac6 vdda vbd out
xm1 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm4 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm5 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm6 out vbd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias_dac6
"""

SPICE_NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(meg|[fpnumk])?s?$")
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_seconds(text):
    """A time as signoff passes a parameter ("1u", "100u", "2e-6"), in seconds."""
    match = SPICE_NUMBER.match(text.strip().lower())
    if not match:
        raise BenchError(f"ramp {text!r} is not a time")
    value = float(match.group(1)) * SCALE[match.group(2)]
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"ramp {text!r} is not a positive time")
    return value


def ramp_seconds(env=None):
    env = os.environ if env is None else env
    if "SIGNOFF_RAMP" not in env:
        return DEFAULT_RAMP
    return spice_seconds(env["SIGNOFF_RAMP"])


def channel_devices(text, model, gate, drain, source, subckt="hv_bias"):
    """Devices of this model with this gate between drain and source, listed either way round."""
    found = []
    for name, nodes, device in subckt_elements(text, subckt):
        if device != model.lower():
            continue
        if not name.startswith("x") or len(nodes) != 4:
            raise BenchError(f"{name} is not a {model} instance with 4 nodes")
        first, gate_net, second, _ = nodes
        if gate_net != gate or {first, second} != {drain, source}:
            continue
        found.append(name)
    return found


def probe_expressions(text, prefix="xbias"):
    """ngspice expressions for ib, idac and istart, and the device paths to save."""
    expressions, saves = {}, []
    for figure, channels in PROBES.items():
        terms = []
        for gate, drain, source in channels:
            found = channel_devices(text, NFET, gate, drain, source)
            if not found:
                raise BenchError(f"no {NFET} with gate {gate} from {drain} to {source} in hv_bias")
            for name in found:
                path = f"@m.{prefix}.{name}.m{NFET}[id]"
                saves.append(path)
                terms.append(f"+{path}")
        expressions[figure] = " ".join(terms).lstrip("+")
    return expressions, saves


def settle_time(times, currents, ramp, band=SETTLE_BAND, tail=SETTLE_TAIL):
    """Microseconds from the end of the ramp until every current stays within band of its final value.

    A current that never rose (the zero-current state) or that still moved less than tail
    before the end of the run reads as NOT_SETTLED_US.
    """
    if not times or any(len(values) != len(times) for values in currents.values()):
        raise BenchError("settling needs one value of every current at every time")
    floors = {"ib": 1e-6, "idac": 1e-7, "icopy": 1e-7}
    finals = {name: values[-1] for name, values in currents.items()}
    if any(not math.isfinite(finals[name]) or finals[name] <= floors.get(name, 0.0) for name in finals):
        return NOT_SETTLED_US
    last = 0
    for index in range(len(times) - 1, 0, -1):
        if any(abs(values[index] / finals[name] - 1) > band for name, values in currents.items()):
            last = index
            break
    settled_at = times[last] - times[0]
    if times[-1] - settled_at <= tail:
        return NOT_SETTLED_US
    return max(0.0, (settled_at - ramp) * 1e6)


def read_columns(path, names):
    """wrdata output with one time column and a header of vector names."""
    try:
        lines = pathlib.Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    header = lines[0].split()
    if header[:1] != ["time"] or any(name not in header for name in names):
        raise BenchError(f"{path} holds {header}, not time and {', '.join(names)}")
    columns = {name: [] for name in ["time", *names]}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise BenchError(f"{path} line {number}: {len(words)} values for {len(header)} names")
        try:
            values = dict(zip(header, map(float, words)))
        except ValueError:
            raise BenchError(f"{path} line {number}: not numbers: {line!r}") from None
        for name in columns:
            columns[name].append(values[name])
    return columns


def deck(corner, ramp, expressions, saves):
    body = CIRCUIT.format(ramp=ramp, vdd=corner.vdd, ena="vdda_bias")
    stop = ramp + 30e-6
    lines = [f".tran 10n {stop} 0 20n",
             "* Trapezoidal integration lets the meter currents of the DAC load drift by 1 % over 25 us",
             "* while every device current stays put, so we use gear.",
             ".option method=gear",
             ".save v(vdda) v(vbp) v(vbn) v(vbd) i(vbiasmeter) i(vdacstep) i(vdacdump) "
             + " ".join(saves) + " @m.xreplica.msky130_fd_pr__pfet_g5v0d10v5[gm]",
             ".control", "set num_threads=1", "run",
             f"let ib = {expressions['ib']}",
             f"let idac = {expressions['idac']}",
             f"let istart = {expressions['istart']}",
             "let icopy = i(vdacstep) + i(vdacdump)",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             "wrdata bias_currents.txt ib idac icopy",
             "let last = length(time) - 1",
             "let gm1 = @m.xreplica.msky130_fd_pr__pfet_g5v0d10v5[gm]",
             "let isub_over_gm1 = i(vdacstep)[last] / 2 / gm1[last]",
             "let ivdda = i(vbiasmeter)[last]",
             "let istart_end = istart[last]",
             "let ib_end = ib[last]",
             "let id_end = idac[last]",
             'echo "isub_over_gm1 = $&isub_over_gm1"',
             'echo "ivdda = $&ivdda"',
             'echo "istart_end = $&istart_end"',
             'echo "ib_end = $&ib_end"',
             'echo "id_end = $&id_end"',
             ".endc"]
    return body + "\n" + "\n".join(lines)


def wake_time():
    return SLEEP_AT + SLEEP_TIME


def sleep_deck(corner, expressions, saves):
    """Power-up awake from the fast ramp, ena_sel low at SLEEP_AT, high again SLEEP_TIME later."""
    wake = wake_time()
    vdd = corner.vdd
    body = CIRCUIT.format(ramp=SLEEP_RAMP, vdd=vdd, ena="ena_sel")
    edges = [(0, 0), (SLEEP_RAMP, vdd), (SLEEP_AT, vdd), (SLEEP_AT + ENA_EDGE, 0),
             (wake, 0), (wake + ENA_EDGE, vdd)]
    body += "vena ena_sel 0 pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in edges) + ")\n"
    lines = [f".tran 10n {wake + WAKE_RUN:.6g} 0 20n",
             ".option method=gear",
             ".save i(vbiasmeter) i(vdacstep) i(vdacdump) " + " ".join(saves),
             ".control", "set num_threads=1", "run",
             f"let ib = {expressions['ib']}",
             f"let idac = {expressions['idac']}",
             "let icopy = i(vdacstep) + i(vdacdump)",
             "let ivdda = i(vbiasmeter)",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             "wrdata bias_sleep.txt ib idac icopy ivdda",
             ".endc"]
    return body + "\n".join(lines)


def window_average(times, values, start, end):
    """Time average of a sampled waveform between start and end, by the trapezoid rule."""
    points = [(t, v) for t, v in zip(times, values) if start <= t <= end]
    if len(points) < 2 or points[-1][0] - points[0][0] < 0.5 * (end - start):
        raise BenchError(f"too few samples from {start * 1e6:.3g} to {end * 1e6:.3g} us")
    area = sum((t2 - t1) * (v1 + v2) / 2 for (t1, v1), (t2, v2) in zip(points, points[1:]))
    return area / (points[-1][0] - points[0][0])


def sleep_figures(columns, wake):
    """Sleep current (A) over the window before the wake, and the wake settling (us)."""
    times = columns["time"]
    sleep = window_average(times, columns["ivdda"], wake - SLEEP_WINDOW, wake)
    earlier = window_average(times, columns["ivdda"], wake - 2 * SLEEP_WINDOW, wake - SLEEP_WINDOW)
    currents = {name: columns[name] for name in ("ib", "idac", "icopy")}
    settle = settle_time(times, currents, wake, band=WAKE_BAND)
    return sleep, earlier, settle


def main():
    corner = Corner()
    ramp = ramp_seconds()
    try:
        text = pathlib.Path(corner.netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist: {error}") from None
    expressions, saves = probe_expressions(text)

    expect = ["isub_over_gm1", "ivdda", "istart_end", "ib_end", "id_end"]
    end = run_deck(corner, "bias", deck(corner, ramp, expressions, saves), expect, cells=())
    columns = read_columns(corner.dir / "bias_currents.txt", ["ib", "idac", "icopy"])
    currents = {name: columns[name] for name in ("ib", "idac", "icopy")}
    settle = settle_time(columns["time"], currents, ramp)

    print(f"settle_us = {settle:.6g}")
    print(f"ib_ua = {end['ib_end'] * 1e6:.6g}")
    print(f"id_ua = {end['id_end'] * 1e6:.6g}")
    print(f"isub_over_gm1_mv = {end['isub_over_gm1'] * 1e3:.6g}")
    print(f"ivdda_ua = {end['ivdda'] * 1e6:.6g}")
    print(f"istart_na = {end['istart_end'] * 1e9:.6g}")
    if end["ib_end"] > 0:
        print(f"istart_pct = {end['istart_end'] / end['ib_end'] * 100:.6g}")
    else:
        print(f"bias bench: I_B ended at {end['ib_end']:.3g} A, so istart_pct is left out", file=sys.stderr)

    run_deck(corner, "sleep", sleep_deck(corner, expressions, saves), [], cells=())
    columns = read_columns(corner.dir / "bias_sleep.txt", ["ib", "idac", "icopy", "ivdda"])
    sleep, earlier, settle = sleep_figures(columns, wake_time())
    print(f"ivdda_sleep_na = {sleep * 1e9:.6g}")
    print(f"ivdda_sleep_early_na = {earlier * 1e9:.6g}")
    print(f"wake_settle_us = {settle:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"bias bench failed: {error}", file=sys.stderr)
        sys.exit(1)
