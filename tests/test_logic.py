import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

MISSES = ROOT / "tests/cases/sar_bench_misses.txt"
WAKE_SEARCHES = ROOT / "tests/faults/sar_wake_searches.patch"
COPIES = 8


def listed_misses():
    lines = MISSES.read_text().splitlines()
    return {line.strip() for line in lines if line.strip() and not line.startswith("#")}


def case_names(lines):
    return {re.match(r"FAIL ([^:]+):", line).group(1) for line in lines}


def quarters_text(quarters):
    return f"{'-' if quarters < 0 else '+'}{abs(quarters) // 4}.{25 * (abs(quarters) % 4):02d} C"


def planted(tmp_path, old, new):
    """A copy of the RTL with one slip, for the known answers below."""
    text = logic.RTL.read_text()
    assert text.count(old) == 1
    copy = tmp_path / "hv_sar.sv"
    copy.write_text(text.replace(old, new))
    return copy


def left_out_of_reset(tmp_path, line):
    """A copy of the RTL with one line dropped from the sequencer's reset branch."""
    text = logic.RTL.read_text()
    start = text.index("        if (!core_rst_n) begin\n            cycle")
    end = text.index("        end else if", start)
    assert text[start:end].count(line) == 1
    copy = tmp_path / "hv_sar.sv"
    copy.write_text(text[:start] + text[start:end].replace(line, "") + text[end:])
    return copy


def failing_cases(tmp_path, rtl):
    _, lines = logic.read_count(logic.simulate(logic.TESTBENCH, tmp_path, rtl), "failures")
    return case_names(lines)


# count lines

def test_count_with_its_failure_lines():
    text = "FAIL a: one\nnote\nFAIL b: two\ncases = 9\nfailures = 2\n"
    assert logic.read_count(text, "failures") == (2, ["FAIL a: one", "FAIL b: two"])
    assert logic.read_count("reset_unknowns = 0\n", "reset_unknowns") == (0, [])


@pytest.mark.parametrize("text", [
    "FAIL a: one\nfailures = 2\n",
    "FAIL a: one\nFAIL b: two\nfailures = 1\n",
    "failures = 0\nFAIL a: late\n",
])
def test_count_that_disagrees_with_its_lines_fails(text):
    with pytest.raises(logic.LogicError):
        logic.read_count(text, "failures")


@pytest.mark.parametrize("text", [
    "", "cases = 4\n", "failures = two\n", "failures = -1\n", "failures=0\n",
    "failures = 0\nfailures = 0\n",
])
def test_missing_or_garbled_count_fails(text):
    with pytest.raises(logic.LogicError):
        logic.read_count(text, "failures")


def test_bench_that_ran_no_case_fails():
    for text in ("failures = 0\n", "cases = 0\nfailures = 0\n"):
        with pytest.raises(logic.LogicError):
            logic.read_cases(text)


# runs that must not pass

def test_testbench_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb;\n  initial $display(\"failures = 0\")\nendmodule\n")
    with pytest.raises(logic.LogicError):
        logic.simulate(broken, tmp_path)


def test_testbench_that_stops_early_fails(tmp_path):
    stopping = tmp_path / "stopping_tb.sv"
    stopping.write_text("module stopping_tb;\n  initial $fatal(1, \"stopped\");\nendmodule\n")
    with pytest.raises(logic.LogicError):
        logic.simulate(stopping, tmp_path)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.LogicError):
        logic.measure(tmp_path)


# known answers from planted slips

def test_reset_test_counts_an_output_left_out_of_reset(tmp_path):
    rtl = left_out_of_reset(tmp_path, "            half      <= 1'b0;\n")
    count, lines = logic.read_count(logic.simulate(logic.RESET_TEST, tmp_path, rtl), "reset_unknowns")
    assert count == COPIES
    assert all(": half unknown from 501 ns" in line for line in lines)


def test_reset_test_counts_a_mode_left_out_of_reset(tmp_path):
    rtl = planted(tmp_path, "            released <= 1'b0;\n            fd_sel   <= 1'b0;\n",
                  "            released <= 1'b0;\n")
    count, lines = logic.read_count(logic.simulate(logic.RESET_TEST, tmp_path, rtl), "reset_unknowns")
    assert count == COPIES
    assert all(": fd_sel unknown from 501 ns" in line for line in lines)


@pytest.mark.parametrize("line, name", [
    ("            ena_sel   <= 1'b1;\n", "ena_sel"),
    ("            connect   <= 1'b0;\n", "connect"),
    ("            powered   <= 1'b0;\n", "powered"),
    ("            paused    <= 1'b0;\n", "paused"),
    ("            kept_fd   <= 2'b00;\n", "kept_fd"),
])
def test_reset_test_counts_power_state_left_out_of_reset(tmp_path, line, name):
    rtl = left_out_of_reset(tmp_path, line)
    count, lines = logic.read_count(logic.simulate(logic.RESET_TEST, tmp_path, rtl), "reset_unknowns")
    assert count == COPIES
    assert all(f": {name} unknown from 501 ns" in line for line in lines)


def test_reset_test_counts_a_wake_wait_left_out_of_reset(tmp_path):
    rtl = left_out_of_reset(tmp_path, "            hold      <= 3'd0;\n")
    count, lines = logic.read_count(logic.simulate(logic.RESET_TEST, tmp_path, rtl), "reset_unknowns")
    assert sum(": hold unknown from 501 ns" in line for line in lines) == COPIES
    assert count >= COPIES


def test_reset_test_counts_pair_flags_left_out_of_reset(tmp_path):
    rtl = left_out_of_reset(tmp_path, "            valid     <= 2'b00;\n")
    count, lines = logic.read_count(logic.simulate(logic.RESET_TEST, tmp_path, rtl), "reset_unknowns")
    assert sum(": valid unknown from 501 ns" in line for line in lines) == COPIES
    # the copies that read a flag before any search writes it show it on their pins
    shown = {re.match(r"FAIL released at (\d+) ns.*: (\w+) unknown", line).groups() for line in lines
             if ": valid unknown" not in line}
    assert shown == {(release, name) for release in ("5700", "2700", "3250")
                     for name in ("half", "done", "connect")}
    assert count == COPIES + len(shown)


def test_bench_finds_keep_test_without_sign_at_every_offset_up_to_zero(tmp_path):
    rtl = planted(tmp_path, "assign keep         = (cmp == code[5]);", "assign keep         = cmp;")
    _, lines = logic.read_count(logic.simulate(logic.TESTBENCH, tmp_path, rtl), "failures")
    sweep = {name for name in case_names(lines) if name.startswith("power-up ")}
    assert sweep == {f"power-up {quarters_text(q)}" for q in range(-34, 1)}


def test_bench_finds_strobe_in_clock_high_half(tmp_path):
    rtl = planted(tmp_path, "assign strobe = searching & ~clk;", "assign strobe = searching & clk;")
    count, lines = logic.read_count(logic.simulate(logic.TESTBENCH, tmp_path, rtl), "failures")
    assert "FAIL d_cosim start, clock through reset: cycle 5 after reset, clock high: " \
        "code 000000 half 0 done 0 strobe 1 fd_sel 0 pair_sel 0 ena_sel 1 connect 0" in "\n".join(lines)
    assert count >= 69


def test_bench_finds_mode_that_follows_the_pin(tmp_path):
    rtl = planted(tmp_path, "        end else if (accept) begin\n            fd_sel   <= fd_sync[1];",
                  "        end else begin\n            fd_sel   <= fd_sync[1];")
    _, lines = logic.read_count(logic.simulate(logic.TESTBENCH, tmp_path, rtl), "failures")
    failing = case_names(lines)
    assert {"fd pulsed for 1 cycle while calibrated, fd_sel 0",
            "fd pulsed for 6 cycles while calibrated, fd_sel 1",
            "fd raised in wait cycle 1", "fd raised in search cycle 10",
            "fd moved in cycle 3 after a cal_req",
            "fd moved with trim_load high and after, fd_sel 0"} <= failing
    assert all(name.startswith(("fd ", "mode change ", "cal_req in the wait ", "cal_req timing "))
               or MODE_CHANGED.search(name) for name in failing)


def test_bench_finds_mode_change_without_its_wait(tmp_path):
    rtl = planted(tmp_path, "if (fd_sync[1] == fd_sel) begin", "if (1'b1) begin")
    _, lines = logic.read_count(logic.simulate(logic.TESTBENCH, tmp_path, rtl), "failures")
    failing = case_names(lines)
    changes = {f"mode change to fd_sel {(index + 1) % 2}, {quarters_text(6 * index - 33)}"
               for index in range(12)}
    assert changes <= failing
    assert not any(name.startswith(("cal_req with fd_sel ", "fd high at reset release")) for name in failing)


# Cases added with the second sensing pair. A slip in the pair logic must fail only these.
# "rst_n while asleep" moves the pin to a pair whose code the reset must have cleared.
PAIR_CASES = ("pair ", "code and pair_sel ", "fd and pair ", "cal_req with done low ",
              "cal_req with offsets ", "rst_n in pair 1 ", "trim_load in pair 1 ",
              "second cal_req in pair 1 ", "second cal_req in the wait between the pairs ",
              "rst_n while asleep")

# Cases added with the power-down mode. A slip in the power logic must fail only these, and
# the ena sweep over a requested search with a mode change counts as an fd case.
POWER_CASES = ("ena ", "wake ", "cal_req while asleep", "cal_req raised with ena", "cal_req held from sleep",
               "cal_req in the last cycle of the wake wait", "cal_req in the cycle of done after a wake",
               "cal_req with done low after a wake", "trim_load while asleep",
               "trim_load held through a wake", "trim_load in the wake wait",
               "trim_load held through reset with ena low", "trim_load lowered before a sleep",
               "rst_n while asleep",
               "pair raised in the wake wait", "fd and pair moved with ena")
MODE_CHANGED = re.compile(r"^ena .*, fd_sel (0 to 1|1 to 0)$")


def test_bench_finds_pair_sel_that_ignores_an_idle_change(tmp_path):
    rtl = planted(tmp_path, "        end else if (selected != pair_sel) begin\n",
                  "        end else if (1'b0) begin\n")
    _, lines = logic.read_count(logic.simulate(logic.TESTBENCH, tmp_path, rtl), "failures")
    failing = case_names(lines)
    assert {"pair raised while idle to a pair with a code",
            "pair lowered while idle to a pair with no code",
            "pair raised in search cycle 11",
            "pair lowered in pair 1 step 5 of a requested search",
            "code and pair_sel on one edge, idle between two codes",
            "fd and pair moved together while idle, to a pair with a code",
            "pair moved with trim_load high and with its fall"} <= failing
    assert all(name.startswith(PAIR_CASES) for name in failing)


def test_bench_finds_an_idle_change_that_ignores_the_valid_flag(tmp_path):
    rtl = planted(tmp_path,
                  "            code     <= stored;\n"
                  "            half     <= usable;\n"
                  "            done     <= usable;\n"
                  "            connect  <= usable;\n        end\n\n",
                  "            code     <= kept[selected];\n"
                  "            half     <= 1'b1;\n"
                  "            done     <= 1'b1;\n"
                  "            connect  <= 1'b1;\n        end\n\n")
    _, lines = logic.read_count(logic.simulate(logic.TESTBENCH, tmp_path, rtl), "failures")
    failing = case_names(lines)
    assert {"pair raised while idle to a pair with no code",
            "pair lowered while idle to a pair with no code",
            "code and pair_sel on one edge, idle to a pair with no code",
            "fd and pair moved together while idle, to a pair with no code",
            "cal_req with done low on a pair with no code"} <= failing
    assert not failing & {"pair raised while idle to a pair with a code",
                          "pair lowered while idle to a pair with a code"}
    assert all(name.startswith(PAIR_CASES) for name in failing)


def test_bench_finds_a_request_check_on_done(tmp_path):
    rtl = planted(tmp_path, "idle_sync    <= {idle_sync[0], idle};", "idle_sync    <= {idle_sync[0], done};")
    _, lines = logic.read_count(logic.simulate(logic.TESTBENCH, tmp_path, rtl), "failures")
    failing = case_names(lines)
    assert {"cal_req with done low on a pair with no code",
            "cal_req with done low on a pair with no code, mode change",
            "cal_req with done low after a wake on pair 0 with no code"} <= failing
    # A requested search that a sleep cuts short after a mode change leaves no code for the
    # mode, so the power-down cases from the first such cut on run with done low.
    assert all(name.startswith(PAIR_CASES + POWER_CASES) for name in failing)


# power-down

def test_bench_finds_done_at_the_end_of_a_power_up_search_with_ena_low(tmp_path):
    rtl = planted(tmp_path, "                    done    <= awake;\n                    connect <= awake;\n",
                  "                    done    <= 1'b1;\n                    connect <= 1'b1;\n")
    failing = failing_cases(tmp_path, rtl)
    assert {f"ena low at reset release, pair {which}, fd {mode}"
            for which in (0, 1) for mode in (0, 1)} <= failing
    assert {"ena lowered in power-up cycle 1, pair 0, fd 0", "ena lowered in power-up cycle 9, pair 1, fd 1",
            "rst_n while asleep, ena raised after the power-up search"} <= failing
    assert all(name.startswith(("ena low at reset release", "ena lowered in power-up cycle ",
                                "ena pulsed low ", "rst_n while asleep")) for name in failing)


def test_bench_finds_a_request_that_moves_the_mode_into_a_sleep(tmp_path):
    rtl = planted(tmp_path, "assign accept = !trimming && awake && idle && request_edge;",
                  "assign accept = !trimming && idle && request_edge;")
    assert failing_cases(tmp_path, rtl) == {
        f"ena lowered with cal_req, pair {which}, fd_sel {mode} to {1 - mode}"
        for which in (0, 1) for mode in (0, 1)}


def test_bench_finds_a_sleep_that_waits_for_the_search(tmp_path):
    rtl = planted(tmp_path, "        end else if (powered && !awake) begin",
                  "        end else if (powered && !awake && !searching && !paused\n"
                  "                     && cycle >= SIGN_CYCLE) begin")
    failing = failing_cases(tmp_path, rtl)
    cut = "ena lowered for a sleep after {} of a requested search, pair {}"
    assert {cut.format("pair 0 step 3", "0, fd_sel 0 to 0"),
            cut.format("pair 1 step 1 settling", "1, fd_sel 1 to 1"),
            cut.format("the mode wait", "0, fd_sel 0 to 1")} <= failing
    assert all(name.startswith("ena ") for name in failing)


def test_bench_finds_a_cut_search_that_keeps_its_trial_code(tmp_path):
    rtl = planted(tmp_path, "            ena_sel   <= 1'b0;\n            cycle     <= LAST_CYCLE;\n",
                  "            if (searching || paused) begin\n"
                  "                kept[pair_sel]  <= code;\n"
                  "                valid[pair_sel] <= 1'b1;\n"
                  "            end\n"
                  "            ena_sel   <= 1'b0;\n            cycle     <= LAST_CYCLE;\n")
    failing = failing_cases(tmp_path, rtl)
    cut = "ena lowered for a sleep after {} of a requested search, pair {}"
    assert {cut.format("pair 0 step 3", "0, fd_sel 0 to 0"),
            cut.format("pair 1 step 4", "1, fd_sel 1 to 1")} <= failing
    assert all(name.startswith("ena ") for name in failing)


def test_bench_finds_switches_that_close_with_done_after_a_wake(tmp_path):
    rtl = planted(tmp_path, "            connect   <= trimming || usable;",
                  "            connect   <= ena_sel && hold == 3'd1 && (trimming || usable);")
    failing = failing_cases(tmp_path, rtl)
    assert {"wake on pair 0 with a code", "wake on pair 1 with a code", "ena pulse of 1 period",
            "trim_load held through a wake"} <= failing
    assert all(name.startswith(POWER_CASES) for name in failing)


def test_bench_finds_a_wake_that_searches(tmp_path):
    """The planted fault of hunvelt.toml, applied to a copy as patch -p1 applies it."""
    (tmp_path / "rtl").mkdir()
    shutil.copy(logic.RTL, tmp_path / "rtl/hv_sar.sv")
    subprocess.run(["patch", "-p1", "-i", str(WAKE_SEARCHES)], cwd=tmp_path, check=True,
                   capture_output=True)
    failing = failing_cases(tmp_path, tmp_path / "rtl/hv_sar.sv")
    assert {"wake on pair 0 with a code", "wake on pair 1 with a code", "cal_req while asleep",
            "ena low at reset release, pair 0, fd 0"} <= failing
    assert all(name.startswith(POWER_CASES) for name in failing)


# the project's RTL

def test_every_failing_case_is_listed(tmp_path):
    cases, failures, unknowns, lines = logic.measure(tmp_path)
    assert cases > 100
    unlisted = case_names(lines) - listed_misses()
    assert not unlisted, f"failing cases not listed in {MISSES.name}: {sorted(unlisted)}"
    for line in lines:
        print(f"listed miss: {line}")
