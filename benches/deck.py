"""ngspice runs of a bench's decks, on the corner that signoff hands over."""
import os
import pathlib
import re
import subprocess


ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


class Corner:
    """The corner and sample that signoff hands a command bench."""

    def __init__(self, env=None):
        env = os.environ if env is None else env
        try:
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
            self.dir = pathlib.Path(env["SIGNOFF_DIR"])
            self.vdd = float(env["SIGNOFF_VDD"])
            self.vdig = float(env["SIGNOFF_VDIG"])
            self.temp = float(env["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise BenchError(f"not run by signoff: {missing} is not set") from None
        self.name = env.get("SIGNOFF_CORNER", "")
        # signoff sets a seed only for a mismatch sample
        self.sample = env.get("SIGNOFF_SEED") or None


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {value!r}") from None
    return figures


# d_cosim's report of a step that ngspice retried after Icarus had moved past it
REVERSAL = re.compile(r"time reversal \((\S+)->(\S+)\) in Icarus Shim VPI")


def deck_errors(text, quiet_before=None):
    """Error lines of an ngspice log, less the time reversals that end before quiet_before (s)."""
    errors = []
    for line in text.splitlines():
        if not re.search(r"\berror\b", line, re.I) or "measure" in line:
            continue
        reversal = REVERSAL.search(line)
        if reversal and quiet_before is not None and max(map(float, reversal.groups())) < quiet_before:
            continue
        errors.append(line)
    return errors


def run_deck(corner, name, body, expect, cells, timeout=1800, quiet_before=None):
    """Write a deck on the signoff header and the files in cells (paths, or names in cells/), run ngspice, return its figures."""
    deck = corner.dir / f"{name}.sp"
    includes = [f".include {corner.header}", f".include {corner.netlist}"]
    includes += [f".include {cell if '/' in cell else CELLS / (cell + '.spice')}" for cell in cells]
    deck.write_text(f"* {name}\n" + "\n".join(includes) + "\n" + body + "\n.end\n")
    (corner.dir / ".spiceinit").write_text(SPICEINIT)
    log = corner.dir / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=corner.dir,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name}: ngspice ran past {timeout} s") from None
    log.write_text(done.stdout + done.stderr)
    errors = deck_errors(done.stdout + done.stderr, quiet_before)
    if done.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({done.returncode}): "
                         + "; ".join(errors[:3]))
    figures = parse_figures(done.stdout)
    missing = [key for key in expect if key not in figures]
    if missing:
        raise BenchError(f"{name}: no figure {', '.join(missing)} in {log}")
    return figures


def analysis_temperatures(log_text):
    """Every TEMP that ngspice reports for its analyses."""
    return [float(value) for value in
            re.findall(r"Doing analysis at TEMP = (\S+)", log_text)]


def run_at(corner, temp, name, body, expect, cells, quiet_before=None):
    """run_deck at a temperature of its own, failing unless ngspice ran exactly there."""
    figures = run_deck(corner, name, f".temp {temp}\n" + body, expect, cells=cells, quiet_before=quiet_before)
    temps = analysis_temperatures((corner.dir / f"{name}.log").read_text())
    if not temps or any(abs(t - temp) > 1e-6 for t in temps):
        raise BenchError(f"{name}: ran at {temps}, not at {temp} C")
    return figures


def run_here(corner, temp, name, body, expect, cells, quiet_before=None):
    """run_at a given temperature, or run_deck at the corner's own when temp is None."""
    if temp is None:
        return run_deck(corner, name, body, expect, cells=cells, quiet_before=quiet_before)
    return run_at(corner, temp, name, body, expect, cells=cells, quiet_before=quiet_before)
