#!/usr/bin/env python3
"""Sleep and wake of the whole circuit, with the SAR in Icarus, in one transient."""
import sys

from circuits import CODE_PINS, CORE_OF_HUNVELT, cycles_to_done, hunvelt_cells, hunvelt_circuit, pin_prints, read_code
from deck import BenchError, Corner, run_deck
from held import sensitivity
from measure import logic_level, steps_text
from probes import InputOffset, netlist_text
from searches import REQUEST_TO_SIGN, SEARCH_RELTOL, power_up

RAMP = 1e-6

# An input offset this large gives a code of magnitude 28 or more at every corner, so the wake
# restarts the DAC near full scale, where its current matters most.
PLANT_C = 9.0
MIN_MAGNITUDE = 28

# Times in microseconds from the end of the supply ramp. The pin is pulled near vdda through
# 100 kohm while asleep, as a board's leakage or a probe would, and released before the wake.
PLAN = power_up(read_after=4.0)
SEARCH = PLAN.searches["se"]
BEFORE = SEARCH.read
FIRST_SLEEP = BEFORE + 0.75
STANDBY = (FIRST_SLEEP + 12.0, FIRST_SLEEP + 22.0)
PRESET = (FIRST_SLEEP + 5.0, FIRST_SLEEP + 23.0)
FIRST_WAKE = FIRST_SLEEP + 26.0
REQUEST = FIRST_WAKE + 10.5
SECOND_SLEEP = REQUEST + REQUEST_TO_SIGN + 2.25
SECOND_WAKE = SECOND_SLEEP + 10.0
END = SECOND_WAKE + 16.0
PRESET_LEVEL = 0.95
PRESET_RESISTANCE = "100k"


def main():
    corner = Corner()
    at = lambda time: RAMP + time * 1e-6
    offset = InputOffset(netlist_text(corner), PLANT_C)
    edges = [(0, 1), (at(FIRST_SLEEP), 0), (at(FIRST_WAKE), 1), (at(SECOND_SLEEP), 0), (at(SECOND_WAKE), 1)]
    body = hunvelt_circuit(corner, RAMP, ena=edges, requests=[at(REQUEST)])
    start, stop = at(PRESET[0]), at(PRESET[1])
    body += "\n" + "\n".join([
        f"vpreset preset 0 {PRESET_LEVEL * corner.vdd}",
        f"vpreset_on preset_on 0 pwl(0 0 {start} 0 {start + 1e-9} 1 {stop} 1 {stop + 1e-9} 0)",
        "spreset preset vout preset_on 0 preset_switch",
        f".model preset_switch sw vt=0.5 vh=0.1 ron={PRESET_RESISTANCE} roff=1e15"])

    lines = [".control", "set num_threads=1", f"option reltol={SEARCH_RELTOL}"]
    lines += offset.lines(CORE_OF_HUNVELT)
    expect = offset.expect(CORE_OF_HUNVELT)
    lines += ["save i(vsupply) i(vlogic) v(vout) v(vmid) v(done) v(xdut.ena_mode) "
              + " ".join(f"v({pin})" for pin in CODE_PINS),
              f"tran 10n {at(END)}",
              "let output = v(vout) - v(vmid)",
              f"meas tran before_v find output at={at(BEFORE)}",
              f"meas tran ivdda_sleep avg i(vsupply) from={at(STANDBY[0])} to={at(STANDBY[1])}",
              f"meas tran ivdig_sleep avg i(vlogic) from={at(STANDBY[0])} to={at(STANDBY[1])}",
              f"meas tran pin_preset_v find v(vout) at={at(PRESET[1])}",
              f"meas tran ena_sel_asleep find v(xdut.ena_mode) at={at(STANDBY[0])}"]
    measured = ["before_v", "ivdda_sleep", "ivdig_sleep", "pin_preset_v", "ena_sel_asleep"]
    lines += pin_prints(at(BEFORE), "_before")
    lines += pin_prints(at(STANDBY[0]), "_asleep")
    expect += [pin + suffix for pin in CODE_PINS for suffix in ("_before", "_asleep")]

    # each wake: done's rise after the ena edge, and the output and code pins just after it
    for index, wake in enumerate((FIRST_WAKE, SECOND_WAKE)):
        lines += [f"meas tran t_wake_{index} when v(done)={corner.vdig / 2} rise=1 td={at(wake)}",
                  f"let read_at_{index} = t_wake_{index} + 5n",
                  f"meas tran wake_v_{index} find output at=$&read_at_{index}",
                  f"let settled_at_{index} = t_wake_{index} + 4u",
                  f"meas tran settled_v_{index} find output at=$&settled_at_{index}"]
        for pin in CODE_PINS:
            lines += [f"meas tran {pin}_wake_{index} find v({pin}) at=$&settled_at_{index}"]
            measured.append(f"{pin}_wake_{index}")
        measured += [f"t_wake_{index}", f"wake_v_{index}", f"settled_v_{index}"]
    lines += [f"meas tran done_cut find v(done) at={at(SECOND_SLEEP)}"]
    measured.append("done_cut")
    lines += [f'echo "{name} = $&{name}"' for name in measured]
    lines += [".endc"]
    expect += measured
    # reset is held until the ramp ends, so a retried step there cannot change a decision
    run = run_deck(corner, "sleep_cosim", body + "\n" + "\n".join(lines), expect, quiet_before=RAMP,
                   cells=hunvelt_cells(corner))
    offset.check(run, "sleep_cosim")

    # the power-up code, at the read and shown on the pins while asleep
    sign, magnitude, half, done = read_code(run, corner.vdig, "_before")
    if not (done and half) or magnitude < MIN_MAGNITUDE:
        raise BenchError(f"the power-up search left {(sign, magnitude, half)} with done={done}, "
                         f"not a magnitude of {MIN_MAGNITUDE} or more")
    if logic_level(run["ena_sel_asleep"], corner.vdig) != 0:
        raise BenchError("ena_sel is still high in the standby window")
    asleep = read_code(run, corner.vdig, "_asleep")
    if asleep[3]:
        raise BenchError("done is high while asleep")
    if logic_level(run["done_cut"], corner.vdig) != 0:
        raise BenchError("done is high where the second sleep cuts the requested search")

    # Each wake must apply the kept code: the second one follows a search that the sleep cut short.
    sens, _ = sensitivity(corner, (sign, magnitude, half), name="sleep_sens", offset=offset)
    shifts = []
    for index, wake in enumerate((FIRST_WAKE, SECOND_WAKE)):
        code = read_code(run, corner.vdig, f"_wake_{index}")
        if code != (sign, magnitude, half, 1):
            raise BenchError(f"wake {index} shows {code}, not the kept code {(sign, magnitude, half)} with done")
        cycles = cycles_to_done(run[f"t_wake_{index}"], at(wake))
        shift = 1000 * abs(run[f"wake_v_{index}"] - run["before_v"]) / sens
        shifts.append(shift)
        print(f"wake_cycles_{index} = {cycles}")
        print(f"wake_shift_{index}_c = {shift:.4g}")
        print(f"wake_settled_shift_{index}_c = {1000 * abs(run[f'settled_v_{index}'] - run['before_v']) / sens:.4g}")

    print(f"cal_steps = {steps_text((sign, magnitude, half))}")
    print(f"pin_preset_mv = {1000 * run['pin_preset_v']:.5g}")
    print(f"ivdda_sleep_ua = {-1e6 * run['ivdda_sleep']:.4g}")
    print(f"ivdig_sleep_ua = {-1e6 * run['ivdig_sleep']:.4g}")
    print(f"wake_cycles = {max(cycles_to_done(run[f't_wake_{index}'], at(wake)) for index, wake in enumerate((FIRST_WAKE, SECOND_WAKE)))}")
    print(f"wake_shift_c = {max(shifts):.4g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"sleep bench failed: {error}", file=sys.stderr)
        sys.exit(1)
