#!/usr/bin/env python3
"""SAR logic in Icarus: the self-checking testbench and the reset test."""
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/hv_sar.sv"
TESTBENCH = ROOT / "tests/rtl/hv_sar_tb.sv"
RESET_TEST = ROOT / "tests/rtl/hv_sar_reset_tb.sv"
TIMEOUT_S = 300


class LogicError(RuntimeError):
    pass


def simulate(testbench, folder, rtl=RTL):
    """Compile the RTL with one testbench and run it, returning what it printed."""
    image = folder / (testbench.stem + ".vvp")
    try:
        build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(rtl), str(testbench)],
                               capture_output=True, text=True, timeout=TIMEOUT_S)
        # Icarus says "sorry" for a construct it skips and still writes the image
        if build.returncode != 0 or re.search(r"\bsorry\b", build.stdout + build.stderr):
            raise LogicError(f"{testbench.name} did not compile:\n{build.stdout}{build.stderr}")
        run = subprocess.run(["vvp", "-n", str(image)], cwd=folder,
                             capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as missing:
        raise LogicError(f"no {missing.filename} on this machine") from None
    except subprocess.TimeoutExpired:
        raise LogicError(f"{testbench.name} ran past {TIMEOUT_S} s") from None
    (folder / (testbench.stem + ".log")).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"{testbench.name} stopped with exit {run.returncode}:\n{run.stderr}")
    return run.stdout


def read_count(text, name):
    """The count that a testbench prints once at its end, and its failure lines.

    Every failure is printed on a line of its own before the count, so the two
    must agree.
    """
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    counts = [index for index, line in enumerate(lines) if line.split("=")[0].strip() == name]
    if len(counts) != 1:
        raise LogicError(f"{len(counts)} lines give {name}, not one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[counts[0]])
    if not match:
        raise LogicError(f"unreadable count: {lines[counts[0]]!r}")
    failing = [line for line in lines[:counts[0]] if line.startswith("FAIL ")]
    count = int(match.group(1))
    if count != len(failing):
        raise LogicError(f"{name} = {count}, but {len(failing)} failure lines")
    if any(line.startswith("FAIL ") for line in lines[counts[0]:]):
        raise LogicError(f"failure lines after {name}")
    return count, failing


def read_cases(text):
    match = re.search(r"^cases = (\d+)$", text, re.M)
    if not match or int(match.group(1)) == 0:
        raise LogicError("the testbench ran no case")
    return int(match.group(1))


def measure(folder, rtl=RTL):
    bench_text = simulate(TESTBENCH, folder, rtl)
    cases = read_cases(bench_text)
    failures, failing = read_count(bench_text, "failures")
    unknowns, unknown_lines = read_count(simulate(RESET_TEST, folder, rtl), "reset_unknowns")
    return cases, failures, unknowns, failing + unknown_lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
        cases, failures, unknowns, lines = measure(pathlib.Path(folder or scratch))
    for line in lines:
        print(line)
    print(f"cases = {cases}")
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
