"""Kit MOS and MIM device lines and subcircuit calls of the SPICE netlists, for comparison with the sizing script."""

import re
from pathlib import Path

CIRCUITS = Path(__file__).resolve().parent.parent / "circuits"
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CAPACITORS = ("cap_cmim",)
NODES = {model: 4 for model in MODELS} | {model: 2 for model in CAPACITORS}
SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([un]?)$", re.I)
INTEGER = re.compile(r"^\d+$")


class NetlistError(ValueError):
    pass


def length(text, where):
    """A SPICE length in metres, with the suffix u, n or none."""
    found = NUMBER.match(text.strip())
    if not found:
        raise NetlistError(f"{where}: not a length: {text!r}")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def joined(text):
    """Logical lines with continuations folded in and comments removed, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation without a line")
            lines[-1][1] += " " + line[1:].strip()
            continue
        lines.append([number, line])
    return lines


def device(tokens, where):
    """Sizes of a kit MOS (NAME d g s b model) or MIM (NAME plus minus model); a MIM has ng and m of 1."""
    model = next((token.lower() for token in tokens[1:] if token.lower() in NODES), None)
    if model is None or len(tokens) < NODES[model] + 2 or tokens[NODES[model] + 1].lower() != model:
        raise NetlistError(f"{where}: expected NAME, nodes and a kit model, got {' '.join(tokens)!r}")
    parameters = {}
    for token in tokens[NODES[model] + 2:]:
        key, equals, value = token.partition("=")
        key = key.lower()
        if not equals or key not in ("w", "l", "ng", "m") or key in parameters:
            raise NetlistError(f"{where}: bad parameter {token!r}")
        parameters[key] = value
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"{where}: w and l are required")
    counts = {}
    for key in ("ng", "m"):
        value = parameters.get(key, "1")
        if not INTEGER.match(value) or int(value) < 1:
            raise NetlistError(f"{where}: {key} must be a positive integer, got {value!r}")
        counts[key] = int(value)
    if model in CAPACITORS and (counts["ng"], counts["m"]) != (1, 1):
        raise NetlistError(f"{where}: a MIM is repeated as instances, never with ng or m")
    return {"model": model, "w_um": round(length(parameters["w"], where) * 1e6, 6),
            "l_um": round(length(parameters["l"], where) * 1e6, 6), "ng": counts["ng"], "m": counts["m"]}


def defined(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    names = set()
    for _, line in joined(text):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1:
            names.add(tokens[1].lower())
    return names


def circuit_subcircuits(folder=CIRCUITS):
    names = set()
    for path in sorted(Path(folder).glob("*.spice")):
        names |= defined(path.read_text())
    return names


def read(text, source="netlist", subcircuits=()):
    """Devices and subcircuit instances by subcircuit.

    Devices are {subckt: {instance: {model, w_um, l_um, ng, m}}} for sg13_lv_nmos, sg13_lv_pmos and cap_cmim, and
    instances are {subckt: {instance: cell}} for X lines that call a subcircuit defined in the text or named in
    subcircuits. Any other X line, a device outside a subcircuit, a nested or unclosed .subckt, a repeated name
    or an unreadable value raises NetlistError.
    """
    known = defined(text) | {name.lower() for name in subcircuits}
    blocks, instances = {}, {}
    current = None
    for number, line in joined(text):
        where = f"{source}:{number}"
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"{where}: .subckt inside {current}")
            if len(tokens) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            current = tokens[1].lower()
            if current in blocks:
                raise NetlistError(f"{where}: subcircuit {current} defined twice")
            blocks[current], instances[current] = {}, {}
        elif word == ".ends":
            if current is None:
                raise NetlistError(f"{where}: .ends without .subckt")
            current = None
        elif any(token.lower() in NODES for token in tokens[1:]):
            if current is None:
                raise NetlistError(f"{where}: device outside a subcircuit")
            name = tokens[0].upper()
            if not name.startswith("X"):
                raise NetlistError(f"{where}: a kit device is a subcircuit, so its name must begin with X")
            if name in blocks[current] or name in instances[current]:
                raise NetlistError(f"{where}: {name} repeated in {current}")
            blocks[current][name] = device(tokens, where)
        elif word.startswith("x"):
            # Sizes on a call of our own would be parameters that the comparison never sees, so they raise.
            cell = tokens[-1].lower()
            if len(tokens) < 2 or cell not in known or any("=" in token for token in tokens[1:]):
                raise NetlistError(f"{where}: {tokens[0]} is neither a kit MOS nor a call of a known subcircuit")
            if cell == current:
                raise NetlistError(f"{where}: {current} calls itself")
            name = tokens[0].upper()
            calls = instances.setdefault(current, {})
            if name in calls or name in blocks.get(current, {}):
                raise NetlistError(f"{where}: {name} repeated in {current}")
            calls[name] = cell
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current} is not closed")
    return blocks, instances


def parse(text, source="netlist", subcircuits=()):
    """Kit MOS devices by subcircuit: {subckt: {instance: {model, w_um, l_um, ng, m}}}."""
    return read(text, source, subcircuits)[0]


def read_file(path, subcircuits=None):
    """Devices and instances of one file, with the subcircuits of circuits/ known unless others are given."""
    path = Path(path)
    text = path.read_text()
    if subcircuits is None:
        subcircuits = circuit_subcircuits()
    return read(text, str(path), subcircuits)


def parse_file(path, subcircuits=None):
    return read_file(path, subcircuits)[0]


def differences(expected, found, tolerance=0.01):
    """Every device of one block whose W, L, ng or m differ by more than tolerance, or that one side lacks."""
    problems = []
    for name in sorted(set(expected) | set(found)):
        if name not in found:
            problems.append(f"{name}: in the sizes, not in the netlist")
            continue
        if name not in expected:
            problems.append(f"{name}: in the netlist, not in the sizes")
            continue
        want, have = expected[name], found[name]
        if want["model"] != have["model"]:
            problems.append(f"{name}: model {have['model']}, sized as {want['model']}")
        for key in ("w_um", "l_um", "ng", "m"):
            if abs(have[key] - want[key]) > tolerance * abs(want[key]):
                problems.append(f"{name}: {key} {have[key]:g}, sized {want[key]:g}")
    return problems


def call_differences(expected, found):
    """Every subcircuit call of one block that one side lacks or that calls another cell."""
    problems = []
    for name in sorted(set(expected) | set(found)):
        if name not in found:
            problems.append(f"{name}: in the sizes, not in the netlist")
        elif name not in expected:
            problems.append(f"{name}: in the netlist, not in the sizes")
        elif found[name] != expected[name].lower():
            problems.append(f"{name}: calls {found[name]}, sized as {expected[name]}")
    return problems
