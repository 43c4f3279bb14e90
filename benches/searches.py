"""The calibration plan of the whole circuit and its searches in one transient."""
import collections
import pathlib
import re

from circuits import (AFE_OF_HUNVELT, CLOCK_PERIOD, CODE_PINS, CORE_OF_HUNVELT, hunvelt_cells, hunvelt_circuit,
                      pin_prints, read_code)
from deck import ROOT, BenchError, run_here
from measure import logic_level, read_wrdata, settle_time


# Whole-circuit calibration runs. A search is read by its label, which is also the suffix of
# its figures: se (single-ended, pair 0), fd (differential, pair 0), pair1 and fd_pair1. Times
# are in microseconds from the end of the supply ramp, where rst_n is released.
Search = collections.namedtuple("Search", "label fd pair strobe done read")


class Plan:
    """Pins and searches of one calibration transient.

    fd and pair are (time, level) edges, the first at time 0 with the level from the
    start of the ramp; requests are the times at which cal_req rises for two periods;
    done is every (time, level) edge that done must make, on its clock edge, and
    pair_applied the clock edge that applies a change of pair. Each search has the
    time of its sign strobe, of the done edge that ends it and of its read.
    """

    def __init__(self, searches, fd, pair, requests, done, end, pair_applied=None):
        self.searches = {search.label: search for search in searches}
        self.fd, self.pair, self.requests, self.done, self.end = fd, pair, requests, done, end
        self.pair_applied = pair_applied


TRIAL_SIZES = (16, 8, 4, 2, 1)


def long_trials(rtl=ROOT / "rtl/hv_sar.sv"):
    """The trial sizes that hv_sar gives a second cycle before their strobe, from its LONG_TRIALS."""
    try:
        text = pathlib.Path(rtl).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {rtl}: {error}") from None
    found = re.findall(r"localparam\s+logic\s+\[4:0\]\s+LONG_TRIALS\s*=\s*5'b([01]{5})\s*;", text)
    if len(found) != 1:
        raise BenchError(f"{rtl} gives LONG_TRIALS {len(found)} times, not once")
    return tuple(size for size, bit in zip(TRIAL_SIZES, found[0]) if bit == "1")


def strobe_offsets():
    """Strobe times of a search's sign and its five trials, in cycles from the sign strobe."""
    offsets, time = [0.0], 0.0
    paused = long_trials()
    for size in TRIAL_SIZES:
        time += 2.0 if size in paused else 1.0
        offsets.append(time)
    return offsets


# The power-up search strobes its sign in cycle 5 and ends half a cycle after its last strobe.
# A cal_req raised at R strobes the sign of pair 0 at R + 4.25 and that of pair 1 two cycles
# after pair 0's last strobe, one for the search's end and one wait for the step at the OTA.
POWER_UP_SIGN = 5.0
REQUEST_TO_SIGN = 4.25
REQUEST_TO_DONE_FALL = 2.75


def power_up(label="se", fd=False, pair=0, read_after=4.0):
    """The power-up search alone, in the mode and on the pair that the pins select at reset release."""
    done = POWER_UP_SIGN + strobe_offsets()[-1] + 0.5
    search = Search(label, fd, pair, POWER_UP_SIGN, done, done + read_after)
    return Plan([search], [(0, int(fd))], [(0, pair)], [], [(done, 1)], search.read + 0.5)


def requested(labels, fd, request):
    """The searches of both pairs that a cal_req raised at this time runs, pair 0 first."""
    span = strobe_offsets()[-1]
    first = request + REQUEST_TO_SIGN
    second = first + span + 2.0
    done = second + span + 0.5
    return [Search(labels[0], fd, 0, first, done, done + 3.9),
            Search(labels[1], fd, 1, second, done, done + 7.9)], done


def sample_plan():
    """The power-up search in differential mode on pair 0; fd then falls and a cal_req searches
    both pairs single-ended, with a wait cycle for the change of mode and one between the pairs,
    and pair then rises, which applies pair 1's code with done held high.

    Each read comes 3.9 us after the edge that applies its code, about six time constants of
    vout into its 2 pF, and before the next accepting edge or change of pair.
    """
    first = power_up("fd", fd=True, read_after=3.9).searches["fd"]
    request = first.done + 1.25
    (se, pair1), done = requested(("se", "pair1"), False, request)
    return Plan([first, se, pair1], fd=[(0, 1), (first.done + 0.75, 0)], pair=[(0, 0), (done + 1.25, 1)],
                requests=[request], done=[(first.done, 1), (request + REQUEST_TO_DONE_FALL, 0), (done, 1)],
                end=pair1.read + 0.5, pair_applied=done + 4.0)


def corner_plan():
    """The sample plan, then fd and a second cal_req on pair 1, which searches both pairs
    differentially and applies pair 1's code."""
    plan = sample_plan()
    request = plan.done[-1][0] + 5.25
    (_, fd_pair1), done = requested(("fd_pair0", "fd_pair1"), True, request)
    fd_pair1 = fd_pair1._replace(read=done + 3.9)
    return Plan(list(plan.searches.values()) + [fd_pair1], fd=plan.fd + [(request - 0.5, 1)], pair=plan.pair,
                requests=plan.requests + [request],
                done=plan.done + [(request + REQUEST_TO_DONE_FALL, 0), (done, 1)], end=fd_pair1.read + 0.5,
                pair_applied=plan.pair_applied)


SAMPLE_PLAN = sample_plan()
CORNER_PLAN = corner_plan()

# the comparator's input is read this long before each strobe
SENSE_BEFORE_STROBE = 5e-9

# relative tolerance of the calibration transient, whose figures are decisions and settled levels
SEARCH_RELTOL = 1e-3

# a change of pair is read from the pin edge until vout stays within this band of its final value
PAIR_STEP_BAND_V = 1e-3


def mode_suffix(label):
    """The suffix of a search's figures: none for the single-ended mode on pair 0."""
    return "" if label == "se" else f"_{label}"


def output_expression(fd):
    return "v(vout) - v(voutn)" if fd else "v(vout) - v(vmid)"


def core_expression(fd, afe):
    """The comparator's input: the core output against vmid, or against von with fd."""
    return f"v({afe}.vo) - " + (f"v({afe}.von)" if fd else "v(vmid)")


def calibrate(corner, ramp, name, plan, temp=None, offset=None, sense=(), ena=((0, 1),)):
    """hunvelt from a supply ramp through the searches of a plan, in one transient.

    Returns the ngspice figures and a dict of label to the code (sign, magnitude, half)
    that each search left, read from the pins at its read time, failing unless done
    and half are high there, the mode and pair selects are the search's own, and done
    made exactly the plan's edges; ena is (time, level) edges like fd. The figures hold {label}_residual_v (the output of
    the search's mode at its read), {label}_untrimmed_v (the core output just before
    its sign strobe), common_{label}_v in differential mode, and for each label in sense
    {label}_sensed_K_v, the core output 5 ns before the strobe of trial K (0 for the sign).
    """
    at = lambda time: ramp + time * 1e-6
    # This transient decides codes and reads settled levels; the held codes' operating points
    # keep the project's reltol of 1e-4. With 1e-3 here a mismatch sample at tt made the same
    # three codes and the same reads to 0.1 uV, with 40 % fewer time points and 2.7 times less
    # CPU time (doc/design_notes.rst, "Calibration transient at a reltol of 1e-3").
    lines = [".control", "set num_threads=1", f"option reltol={SEARCH_RELTOL}"]
    lines += offset.lines(CORE_OF_HUNVELT) if offset else []
    saved = ["v(done)", "v(vout)", "v(voutn)", "v(vmid)", f"v({AFE_OF_HUNVELT}.vo)",
             f"v({AFE_OF_HUNVELT}.von)", "v(xdut.fd_mode)", "v(xdut.pair_mode)"]
    saved += [f"v({pin})" for pin in CODE_PINS]
    lines += ["save " + " ".join(saved), f"tran 10n {at(plan.end)}"]
    expect = offset.expect(CORE_OF_HUNVELT) if offset else []

    # done edges, each on its clock edge, and the level a quarter period either side
    counts = {0: 0, 1: 0}
    for index, (time, level) in enumerate(plan.done):
        counts[level] += 1
        edge = "rise" if level else "fall"
        lines += [f"meas tran t_done_{index} when v(done)={corner.vdig / 2} {edge}={counts[level]}",
                  f'echo "t_done_{index} = $&t_done_{index}"']
        for side, shift in (("before", -0.25), ("after", 0.25)):
            lines += [f"meas tran done_{side}_{index} find v(done) at={at(time + shift)}",
                      f'echo "done_{side}_{index} = $&done_{side}_{index}"']
        expect += [f"t_done_{index}", f"done_before_{index}", f"done_after_{index}"]

    for label, search in plan.searches.items():
        output = output_expression(search.fd)
        core = core_expression(search.fd, AFE_OF_HUNVELT)
        lines += [f"let output_{label} = {output}",
                  f"meas tran {label}_residual_v find output_{label} at={at(search.read)}",
                  f'echo "{label}_residual_v = $&{label}_residual_v"',
                  f"let core_{label} = {core}",
                  f"meas tran {label}_untrimmed_v find core_{label} at={at(search.strobe - 0.1)}",
                  f'echo "{label}_untrimmed_v = $&{label}_untrimmed_v"']
        for select in ("fd_mode", "pair_mode"):
            lines += [f"meas tran {select}_{label} find v(xdut.{select}) at={at(search.read)}",
                      f'echo "{select}_{label} = $&{select}_{label}"']
        expect += [f"{label}_residual_v", f"{label}_untrimmed_v", f"fd_mode_{label}", f"pair_mode_{label}"]
        if search.fd:
            lines += [f"let common_{label} = (v(vout) + v(voutn)) / 2 - v(vmid)",
                      f"meas tran common_{label}_v find common_{label} at={at(search.read)}",
                      f'echo "common_{label}_v = $&common_{label}_v"']
            expect.append(f"common_{label}_v")
        lines += pin_prints(at(search.read), f"_{label}")
        expect += [pin + f"_{label}" for pin in CODE_PINS]
        if label in sense:
            for trial, strobe_at in enumerate(strobe_offsets()):
                figure = f"{label}_sensed_{trial}_v"
                lines += [f"meas tran {figure} find core_{label} at={at(search.strobe + strobe_at) - SENSE_BEFORE_STROBE}",
                          f'echo "{figure} = $&{figure}"']
                expect.append(figure)
    if len(plan.pair) > 1:
        lines += [f"wrdata {name}_vout.txt v(vout)"]
    lines += [".endc"]

    absolute = lambda edges: [(at(time) if time else 0, level) for time, level in edges]
    body = hunvelt_circuit(corner, ramp, fd=absolute(plan.fd), pair=absolute(plan.pair),
                           requests=[at(time) for time in plan.requests], ena=absolute(ena))
    # The SAR is held in reset until the ramp ends, so a step that ngspice retried there after
    # Icarus had moved on cannot change a decision. A reversal after the release still fails.
    run = run_here(corner, temp, name, body + "\n" + "\n".join(lines), expect, cells=hunvelt_cells(corner),
                   quiet_before=ramp)
    if offset:
        offset.check(run, name)
    return run, searched_codes(corner, run, ramp, plan, name)


def searched_codes(corner, run, ramp, plan, name):
    """Each search's code from a calibrate run, checked for done's edges and both selects."""
    at = lambda time: ramp + time * 1e-6
    for index, (time, level) in enumerate(plan.done):
        if abs(run[f"t_done_{index}"] - at(time)) > 0.25 * CLOCK_PERIOD:
            raise BenchError(f"{name}: done {'rose' if level else 'fell'} at {run[f't_done_{index}']:.4g} s, "
                             f"not at {at(time):.4g} s")
        if (logic_level(run[f"done_before_{index}"], corner.vdig), logic_level(run[f"done_after_{index}"],
                                                                              corner.vdig)) != (1 - level, level):
            raise BenchError(f"{name}: done is not {1 - level} then {level} about {at(time):.4g} s")

    codes = {}
    for label, search in plan.searches.items():
        for select, want in (("fd_mode", int(search.fd)), ("pair_mode", search.pair)):
            if logic_level(run[f"{select}_{label}"], corner.vdig) != want:
                raise BenchError(f"{name}: {select} is not {want} at the read of {label}")
        sign, magnitude, half, done = read_code(run, corner.vdig, f"_{label}")
        if not done or not half:
            raise BenchError(f"{name}: at the read of {label} done={done} and half={half}")
        codes[label] = (sign, magnitude, half)
    return codes


def pair_step(corner, run_name, ramp, plan):
    """vout after the plan's change of pair: its settling from the clock edge that applies the
    pair, the same from the pin edge (with the synchroniser), and its largest move, in s and V."""
    at = lambda time: ramp + time * 1e-6
    (edge, _), applied, read = plan.pair[1], at(plan.pair_applied), at(plan.searches["pair1"].read)
    samples = read_wrdata(corner.dir / f"{run_name}_vout.txt")
    settle = settle_time(samples, applied, read, PAIR_STEP_BAND_V)
    window = [value for time, value in samples if applied <= time <= read]
    return settle, applied - at(edge) + settle, max(abs(value - window[-1]) for value in window)
