"""Netlist reading and the device probes that benches alter, with their checks."""
import math
import pathlib
import re

from deck import CELLS, ROOT, BenchError


# kit slope of VEB at 5 uA, 27 C
VEB_SLOPE_MV = -1.78
VEB_TOLERANCE = 0.10

PNP = "sky130_fd_pr__pnp_05v5_w3p40l3p40"


def heater(instance):
    """The dtemp parameter of a transducer's BJT, as ngspice names it."""
    path = instance.lower().split(".")
    return "@q." + ".".join(path) + "." + "q" + PNP + "[dtemp]"


PFET = "sky130_fd_pr__pfet_g5v0d10v5"
PARAMETER = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*=[^=]+$")


def logical_lines(text):
    """Netlist statements with continuation lines joined and comments dropped."""
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.sub(r"(;|\s\$\s|//).*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise BenchError(f"netlist line {number}: continuation with nothing before it")
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + line[1:].strip())
        else:
            statements.append((number, line))
    return statements


def element(number, line):
    """Name, nodes and model or value of one element line."""
    line = re.sub(r"\s*=\s*", "=", line)
    line = re.sub(r"\{[^{}]*\}", lambda brace: re.sub(r"\s+", "", brace.group()), line)
    tokens = line.split()
    if line.count("{") != line.count("}") or line.count("(") != line.count(")"):
        raise BenchError(f"netlist line {number}: unbalanced brackets in {line!r}")
    positional = []
    parameters = False
    for token in tokens:
        if "=" in token:
            if not PARAMETER.match(token):
                raise BenchError(f"netlist line {number}: bad parameter {token!r}")
            parameters = True
        elif parameters:
            raise BenchError(f"netlist line {number}: {token!r} after the parameters")
        else:
            positional.append(token)
    if len(positional) < 3 or not re.match(r"^[A-Za-z]", positional[0]):
        raise BenchError(f"netlist line {number}: not an element: {line!r}")
    return positional[0].lower(), [node.lower() for node in positional[1:-1]], positional[-1].lower()


def subckt_elements(text, subckt="hv_core"):
    """Every element of one subckt as (name, nodes, model), failing on a garbled line."""
    elements = result = None
    found = 0
    for number, line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise BenchError(f"netlist line {number}: .subckt with no name")
            if elements is not None:
                raise BenchError(f"netlist line {number}: .subckt inside {subckt}")
            if words[1] == subckt:
                found += 1
                elements = []
        elif words[0] == ".ends" and elements is not None:
            if len(words) > 1 and words[1] != subckt:
                raise BenchError(f"netlist line {number}: {subckt} closed by {line!r}")
            result = elements
            elements = None
        elif elements is not None and not line.startswith("."):
            elements.append(element(number, line))
    if elements is not None:
        raise BenchError(f"{subckt} has no .ends")
    if found != 1:
        raise BenchError(f"{found} definitions of .subckt {subckt} in the netlist")
    return result


def find_instances(text, model, terminal, net, subckt="hv_core"):
    """Instances in the subckt of this model (or subcircuit) whose terminal-th node is net."""
    matches = []
    for name, nodes, device in subckt_elements(text, subckt):
        if device != model.lower():
            continue
        if not name.startswith("x") or terminal >= len(nodes):
            raise BenchError(f"{name} is not a {model} instance with {terminal + 1} nodes")
        if nodes[terminal] == net.lower():
            matches.append(name)
    return matches


def core_site(text, prefix):
    """Where the hv_core instance at prefix keeps its devices: (subckt, instance path, net prefix).

    The netlist holds hv_core itself, or hv_afe extracted flat from its layout. In the flat
    hv_afe, hv_core's devices sit in hv_afe under the parent's path, and its inner net n of
    instance xcore is xcore_n (signoff's flat naming).
    """
    have = defined_subckts(text)
    if "hv_core" in have:
        return "hv_core", prefix.lower(), ""
    parent, _, instance = prefix.lower().rpartition(".")
    if "hv_afe" in have and parent:
        return "hv_afe", parent, instance + "_"
    raise BenchError(f"no hv_core, nor hv_afe above {prefix}, in the netlist")


def core_node(text, prefix, net):
    """The ngspice path of hv_core's net under the instance prefix, in either netlist."""
    _, path, inner = core_site(text, prefix)
    return f"{path}.{inner}{net}"


def transducer_heater(text, prefix, emitter):
    """heater() for the transducer whose emitter is this net, under the hv_core instance prefix."""
    subckt, path, inner = core_site(text, prefix)
    found = find_instances(text, PNP, 2, inner + emitter, subckt)
    if len(found) != 1:
        raise BenchError(f"{len(found)} transducers with emitter {inner + emitter} in {subckt}")
    return heater(f"{path}.{found[0]}")


def gate_devices(text, prefix, gate, parameter, model=PFET):
    """The inner MOS parameter of every device of this model whose gate is hv_core's net."""
    subckt, path, inner = core_site(text, prefix)
    found = find_instances(text, model, 1, inner + gate, subckt)
    if not found:
        raise BenchError(f"no {model} with gate {inner + gate} in {subckt}")
    return [f"@m.{path}.{name}.m{model.lower()}[{parameter}]" for name in found]


def read_netlist(corner):
    """signoff's netlist as it hands it over."""
    try:
        return pathlib.Path(corner.netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the netlist: {error}") from None


def netlist_text(corner):
    """signoff's netlist, followed by the schematics of the blocks it does not hold."""
    text = read_netlist(corner)
    extra = schematic_cells(corner, text=text)
    if "hv_afe" not in defined_subckts(text):
        extra.append(str(CELLS / "hv_afe.spice"))
    for path in extra:
        text += "\n" + pathlib.Path(path).read_text()
    return text


def extracted_cells(text):
    """Blocks that signoff's netlist holds as extracted from their layout, by the comment above each."""
    return sorted({match.group(1).lower() for match in
                   re.finditer(r"^\*\s*(\S+), extracted by Magic\s*$", text, re.MULTILINE)})


def extraction_text(text):
    """Which blocks of a netlist are extracted, in words for a record."""
    cells = extracted_cells(text)
    if not cells:
        return "every block as schematic"
    return ", ".join(cells) + " extracted, the other blocks as schematics"


class InputOffset:
    """A test stimulus: delvto of the input device on ina moved as if xqa (or xqc) ran celsius hotter.

    A pfet's delvto adds to its gate drive like a gate lowered by the same voltage,
    and heating xqa lowers ea by the kit slope, so +1 C is +1.78 mV of delvto. The
    kit's own delvto (corner and mismatch) is read in the deck and the shift added.
    """

    def __init__(self, netlist, celsius, gate="ina"):
        if not math.isfinite(celsius):
            raise BenchError(f"planted offset {celsius} C")
        self.celsius = celsius
        self.volts = -celsius * VEB_SLOPE_MV / 1000
        self.netlist = netlist
        self.gate = gate
        self.prefix = None

    def paths(self, prefix):
        """The devices under the hv_core instance at prefix, which check() then reads back."""
        self.prefix = prefix
        return gate_devices(self.netlist, prefix, self.gate, "delvto")

    def base_lines(self, prefix):
        """.control lines that read the kit's delvto of every device once, before the first plant."""
        lines = []
        for index, path in enumerate(self.paths(prefix)):
            lines += [f"let delvto_base_{index} = {path}", f'echo "delvto_base_{index} = $&delvto_base_{index}"']
        return lines

    def plant_lines(self, prefix, label="delvto_set"):
        """.control lines that set every device to its kit delvto plus this shift, read back as label_N.

        Each plant starts from the base that base_lines read, so it replaces an earlier
        plant of the same deck instead of adding to it.
        """
        lines = []
        for index, path in enumerate(self.paths(prefix)):
            lines += [f"let {label}_want_{index} = delvto_base_{index} + {self.volts:.6e}",
                      f"alter {path} = $&{label}_want_{index}",
                      f"let {label}_{index} = {path}",
                      f'echo "{label}_{index} = $&{label}_{index}"']
        return lines

    def lines(self, prefix):
        """.control lines for a deck with this one plant, before its first analysis."""
        return self.base_lines(prefix) + self.plant_lines(prefix)

    def base_expect(self, prefix):
        return [f"delvto_base_{index}" for index in range(len(self.paths(prefix)))]

    def expect(self, prefix, label="delvto_set", base=True):
        plant = [f"{label}_{index}" for index in range(len(self.paths(prefix)))]
        return (self.base_expect(prefix) if base else []) + plant

    def check(self, figures, name, label="delvto_set"):
        """Every device must read back its own delvto plus the shift, or the alter missed."""
        # the devices that the last plant reached, or hv_core's own where none was made yet
        count = len(self.paths(self.prefix or "xcore"))
        for index in range(count):
            for figure in (f"delvto_base_{index}", f"{label}_{index}"):
                if figure not in figures:
                    raise BenchError(f"{name}: no read-back {figure} of the planted offset")
            moved = figures[f"{label}_{index}"] - figures[f"delvto_base_{index}"]
            if abs(moved - self.volts) > 1e-6:
                raise BenchError(f"{name}: {label}_{index} moved delvto by {moved:.6g} V, not {self.volts:.6g} V")
        return count


def check_heating(delta_veb_mv, delta_temp):
    """A heated state must move VEB by the kit slope, or the alter did nothing."""
    slope = delta_veb_mv / delta_temp
    if not math.isfinite(slope) or abs(slope / VEB_SLOPE_MV - 1) > VEB_TOLERANCE:
        raise BenchError(f"heating moved VEB by {slope:.3f} mV/C, "
                         f"expected {VEB_SLOPE_MV} mV/C within 10 %")
    return slope


ANALOG_CELLS = ("hv_bias", "hv_core", "hv_cmpsel", "hv_comp", "hv_lsup", "hv_lsdn", "hv_outsw")


def defined_subckts(text):
    """Names of the subcircuits that a netlist defines, lowercased."""
    return {line.split()[1].lower() for _, line in logical_lines(text)
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def schematic_cells(corner, needed=ANALOG_CELLS, text=None):
    """cells/ schematics of the blocks that signoff's netlist does not hold.

    A configuration of kind analog hands over its own drawn block alone, so a bench
    that needs the whole circuit takes the other blocks from their schematics. A netlist
    that holds hv_afe, extracted flat, holds every leaf in it.
    """
    have = defined_subckts(read_netlist(corner) if text is None else text)
    if "hv_afe" in have:
        return []
    missing = [cell for cell in needed if cell not in have]
    for cell in missing:
        if not (CELLS / f"{cell}.spice").is_file():
            raise BenchError(f"no schematic cells/{cell}.spice for a block the netlist lacks")
    return [str(CELLS / f"{cell}.spice") for cell in missing]


WIRE_LOADS = ROOT / "benches/wire_loads.csv"


def wire_loads(path=WIRE_LOADS):
    """The drawn hv_afe's own wiring capacitance on each net, {net: farads}, from layout/wire_loads.py."""
    loads = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#") or line == "net,farads":
            continue
        net, _, farads = line.partition(",")
        try:
            loads[net] = float(farads)
        except ValueError:
            raise BenchError(f"{path} line {number}: not a net and a capacitance: {line!r}") from None
        if not loads[net] >= 0:
            raise BenchError(f"{path} line {number}: negative capacitance")
    if not loads:
        raise BenchError(f"{path} holds no wire load")
    return loads


def loaded_afe(folder, loads=None):
    """cells/hv_afe.spice with each net loaded by its drawn wire to vss, written into folder.

    The leaf configurations simulate hv_afe from its schematic around their own extracted
    block, so the wires of the drawn top level go in as one capacitor a net.
    """
    loads = wire_loads() if loads is None else loads
    text = (CELLS / "hv_afe.spice").read_text()
    if text.count(".ends hv_afe") != 1:
        raise BenchError("cells/hv_afe.spice has no single .ends hv_afe")
    lines = ["* wires of the drawn hv_afe, from benches/wire_loads.csv"]
    lines += [f"cw_{net} {net} vss {farads:.4g}" for net, farads in sorted(loads.items())]
    copy = pathlib.Path(folder) / "hv_afe_wired.spice"
    copy.write_text(text.replace(".ends hv_afe", "\n".join(lines) + "\n.ends hv_afe"))
    return str(copy)


def afe_cells(corner, text=None):
    """What a deck that instantiates hv_afe includes beside signoff's netlist.

    Nothing where the netlist holds hv_afe extracted with its wires; otherwise the
    schematics of the leaves that it lacks and hv_afe's schematic with its drawn wires.
    """
    if "hv_afe" in defined_subckts(read_netlist(corner) if text is None else text):
        return []
    return schematic_cells(corner, text=text) + [loaded_afe(corner.dir)]
