import re
from typing import NamedTuple

KIT_DEVICE = re.compile(r"sg13_\w+|npn13g2\w*|rsil|rppd|rhigh|cap_\w*cmim|[np]tap1", re.IGNORECASE)
GROUND = ("0", "gnd")
TERMINALS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
}
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2, "e": 4, "g": 4}
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?[a-z]*")
TOKEN = re.compile(r"(?:[^\s{}']+|\{[^{}]*\}|'[^']*')+")
MAX_DEPTH = 64


class Device(NamedTuple):
    path: str
    model: str
    nodes: tuple
    params: dict


class _Element(NamedTuple):
    name: str
    model: str
    nodes: tuple
    params: dict


# TEXT TO STATEMENTS

def _statements(text):
    if not isinstance(text, str) or not text.strip():
        raise ValueError("netlist text is missing or empty")
    statements = []
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"(;|\$(?=\s|$)).*", "", line).strip()
        if not line:
            continue
        if line.startswith("+"):
            if not statements:
                raise ValueError(f"continuation line without a statement: {raw!r}")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def _tokens(statement):
    if statement.count("{") != statement.count("}") or statement.count("'") % 2:
        raise ValueError(f"unbalanced braces or quotes in {statement!r}")
    statement = re.sub(r"\s*=\s*", "=", statement)
    return [token for token in TOKEN.findall(statement) if token != "params:"]


def _split(tokens):
    positional, params = [], {}
    for token in tokens:
        name, sign, value = token.partition("=")
        if sign and name and value:
            params[name] = value
        elif sign:
            raise ValueError(f"garbled parameter {token!r}")
        elif not params:
            positional.append(token)
    return positional, params


def _is_value(token):
    return bool(NUMBER.fullmatch(token)) or token.startswith(("{", "'"))


def _element(statement):
    positional, params = _split(_tokens(statement))
    if not positional:
        raise ValueError(f"statement without an element name: {statement!r}")
    name = positional[0]
    letter = name[0]
    if letter == "x":
        if len(positional) < 2:
            raise ValueError(f"instance without a subcircuit name: {statement!r}")
        return _Element(name, positional[-1], tuple(positional[1:-1]), params)
    if letter in NODE_COUNT:
        count = NODE_COUNT[letter]
        if len(positional) < 1 + count:
            raise ValueError(f"too few nodes: {statement!r}")
        rest = positional[1 + count:]
        if letter in "rcl" and rest and not _is_value(rest[0]):
            return _Element(name, rest[0], tuple(positional[1:1 + count]), params)
        if letter in "rcl" and rest:
            params = {"value": rest[0], **params}
        return _Element(name, letter, tuple(positional[1:1 + count]), params)

    # Semiconductor and compact-model elements end their nodes with the model name
    while len(positional) > 2 and _is_value(positional[-1]):
        positional.pop()
    if len(positional) < 3:
        raise ValueError(f"element without nodes and model: {statement!r}")
    return _Element(name, positional[-1], tuple(positional[1:-1]), params)


def _parse(text):
    subcircuits, globals_ = {}, set()
    stack = []
    skipping = False
    for statement in _statements(text):
        keyword = statement.split()[0]
        if skipping:
            skipping = keyword != ".endc"
        elif keyword == ".control":
            skipping = True
        elif keyword == ".subckt":
            positional, _ = _split(_tokens(statement))
            if len(positional) < 2:
                raise ValueError(f"subcircuit without a name: {statement!r}")
            ports, body = tuple(positional[2:]), []
            subcircuits[positional[1]] = (ports, body)
            stack.append(body)
        elif keyword == ".ends":
            if not stack:
                raise ValueError(".ends without .subckt")
            stack.pop()
        elif keyword == ".global":
            globals_.update(statement.split()[1:])
        elif keyword == ".end":
            break
        elif stack and not keyword.startswith(".") and keyword[0] != "k":
            stack[-1].append(_element(statement))
    if stack:
        raise ValueError("subcircuit is not closed with .ends")
    return subcircuits, globals_


# HIERARCHY

def _ground(net):
    return "0" if net in GROUND else net


def _expand(subcircuits, globals_, path, name, nets, depth, devices):
    if depth > MAX_DEPTH:
        raise ValueError(f"subcircuit nesting deeper than {MAX_DEPTH} at {path} (recursive?)")
    ports, body = subcircuits[name]
    if len(ports) != len(nets):
        raise ValueError(f"{path}: {len(nets)} nets for subcircuit {name} with {len(ports)} ports")
    local = dict(zip(ports, nets))

    def resolve(node):
        node = _ground(node)
        if node in local:
            return local[node]
        if node == "0" or node in globals_:
            return node
        return f"{path}.{node}"

    for element in body:
        child = f"{path}.{element.name}"
        nodes = tuple(resolve(node) for node in element.nodes)
        descend = element.name[0] == "x" and element.model in subcircuits
        if descend and not KIT_DEVICE.fullmatch(element.model):
            _expand(subcircuits, globals_, child, element.model, nodes, depth + 1, devices)
        else:
            # A subcircuit defined elsewhere (a standard cell library, say) stays a leaf
            devices.append(Device(child, element.model, nodes, dict(element.params)))


def flatten(text, instance):
    subcircuits, globals_ = _parse(text)
    valid = isinstance(instance, str) and instance.strip()
    statements = _statements(instance) if valid else []
    if len(statements) != 1 or statements[0][0] != "x":
        raise ValueError(f"expected one X instance line, got {instance!r}")
    top = _element(statements[0])
    if top.model not in subcircuits:
        raise ValueError(f"subcircuit {top.model} is not defined in the netlist")
    devices = []
    nets = tuple(_ground(net) for net in top.nodes)
    _expand(subcircuits, globals_, top.name, top.model, nets, 0, devices)
    if not devices:
        raise ValueError(f"subcircuit {top.model} holds no devices")
    return devices


# LOOKUP

def _key(net):
    # Extracted netlists name the inner net x1/n as x1_n, so separators compare equal
    return re.sub(r"[./_]", ".", _ground(str(net).lower()))


class Group(NamedTuple):
    model: str
    nodes: tuple
    devices: tuple


def _positions(model, device, terminals):
    positions = {f"n{index + 1}": index for index in range(len(device.nodes))}
    positions.update({name: index for index, name in enumerate(TERMINALS.get(model, ()))})
    for terminal in terminals:
        if terminal not in positions:
            raise ValueError(f"{model} has no terminal {terminal!r} (known: {', '.join(positions)})")
    return positions


def _matches(nodes, positions, terminals):
    return all(_key(nodes[positions[terminal]]) == _key(net) for terminal, net in terminals.items())


def _wanted(model, terminals):
    return f"{model} with " + (", ".join(f"{terminal}={net}" for terminal, net in terminals.items()) or "any terminals")


def find(devices, model, **terminals):
    if not devices:
        raise ValueError("device list is empty")
    model = str(model).lower()
    matches = [device for device in devices if device.model == model and
               _matches(device.nodes, _positions(model, device, terminals), terminals)]
    if not matches:
        raise ValueError(f"no {_wanted(model, terminals)}")
    if len(matches) > 1:
        raise ValueError(f"{len(matches)} devices {_wanted(model, terminals)}: {', '.join(d.path for d in matches)}")
    return matches[0]


def _orientations(model, nodes):
    names = TERMINALS.get(model, ())
    if "d" not in names or "s" not in names:
        return [nodes]
    drain, source = names.index("d"), names.index("s")
    swapped = list(nodes)
    swapped[drain], swapped[source] = nodes[source], nodes[drain]
    return [nodes, tuple(swapped)]


def find_group(devices, model, **terminals):
    """Every parallel device of one model on the same nets, such as the fingers of an extracted transistor.

    Layout extraction names either diffusion of a finger as its drain, so a MOS finger also matches with
    drain and source exchanged; the group's nodes read as the pattern does. The kit's models report the
    operating point in the direction of conduction, whichever terminal is named the drain.
    """
    if not devices:
        raise ValueError("device list is empty")
    model = str(model).lower()
    nodes, fingers, others = None, [], []
    for device in devices:
        if device.model != model:
            continue
        positions = _positions(model, device, terminals)
        oriented = next((order for order in _orientations(model, device.nodes)
                         if _matches(order, positions, terminals)), None)
        if oriented is None:
            continue
        keys = {tuple(_key(net) for net in order) for order in _orientations(model, oriented)}
        if nodes is None:
            nodes = oriented
        if tuple(_key(net) for net in nodes) in keys:
            fingers.append(device)
        else:
            others.append(device)
    if not fingers:
        raise ValueError(f"no {_wanted(model, terminals)}")
    if others:
        raise ValueError(f"{_wanted(model, terminals)} matches devices on other nets: "
                         f"{fingers[0].path} on {' '.join(nodes)}, {others[0].path} on {' '.join(others[0].nodes)}")
    return Group(model, nodes, tuple(fingers))


# VALUES

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    """A SPICE number such as 15f, 2.2meg or 1e-12; units after the scale letter are ignored."""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", str(text).strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def value(device):
    """The value of an ideal R, C or L element."""
    if "value" not in device.params:
        raise ValueError(f"{device.path} has no plain value")
    return number(device.params["value"])
