"""SPICE subcircuits read and flattened to kit devices, for the layout script and the benches."""

import os
import re

KIT_DEVICES = {"sg13_lv_pmos": 4, "sg13_lv_nmos": 4, "cap_cmim": 2}
SIZE_PARAMETERS = {"w", "l", "ng", "m", "as", "ad", "ps", "pd", "pre_layout"}
_SCALE = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    """A netlist that can't be read or flattened."""


class Device:
    def __init__(self, path, model, nets, params):
        self.path = path          # instance names from the top, e.g. ["Xdda", "XM1A"]
        self.model = model
        self.nets = nets
        self.params = params

    @property
    def name(self):
        return self.path[-1]

    @property
    def width(self):
        return spice_value(self.params["w"]) * 1e6

    @property
    def length(self):
        return spice_value(self.params["l"]) * 1e6


def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[a-z]?)[a-z]*", text.strip().lower())
    if not match:
        raise NetlistError(f"unreadable value {text!r}")
    return float(match.group(1)) * _SCALE[match.group(2)]


def read_subcircuits(path, found=None):
    """{name: {"ports": [...], "lines": [[words]]}} of a file and the files it includes."""
    found = {} if found is None else found
    try:
        with open(path) as handle:
            raw = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    lines = []
    for text in raw:
        text = text.split(";")[0].split("$ ")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation with nothing before it")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".include":
            read_subcircuits(os.path.join(os.path.dirname(path), words[1].strip("'\"")), found)
        elif head == ".subckt":
            current = found.setdefault(words[1].lower(), {"ports": words[2:], "lines": []})
        elif head == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)
        elif not head.startswith("."):
            raise NetlistError(f"{path}: element outside a subcircuit: {line}")
    return found


def flatten(subcircuits, top, separator="_", capacitors=False):
    """Kit devices of subcircuit `top`, with inner nets named by their instance path.

    A net inside instance Xdda is Xdda<separator>S1, as in an extracted netlist. Plain C elements
    are skipped when `capacitors` is true and refused otherwise."""
    if top.lower() not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    ports = subcircuits[top.lower()]["ports"]
    devices = []
    _flatten(subcircuits, top.lower(), {p: p for p in ports}, [], separator, capacitors, devices)
    return ports, devices


def _flatten(subcircuits, name, mapping, path, separator, capacitors, devices):
    for words in subcircuits[name]["lines"]:
        element = words[0]
        kind = element[0].upper()
        if kind == "C" and capacitors:
            continue
        if kind != "X":
            raise NetlistError(f"{name}: {element} is neither a kit device nor a subcircuit")
        terms = [w for w in words[1:] if "=" not in w]
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        model = terms[-1].lower()

        def net(local):
            return mapping.get(local, separator.join([p for p in path] + [local]))

        if model in KIT_DEVICES:
            if len(terms) - 1 != KIT_DEVICES[model]:
                raise NetlistError(f"{element}: {model} takes {KIT_DEVICES[model]} nodes")
            unknown = set(params) - SIZE_PARAMETERS
            if unknown:
                raise NetlistError(f"{element}: unexpected parameters {sorted(unknown)}")
            if "w" not in params or "l" not in params:
                raise NetlistError(f"{element}: no w or l")
            devices.append(Device(path + [element], model, [net(n) for n in terms[:-1]], params))
        elif model in subcircuits:
            ports = subcircuits[model]["ports"]
            if len(ports) != len(terms) - 1:
                raise NetlistError(f"{element}: {model} takes {len(ports)} nodes")
            inner = {port: net(outer) for port, outer in zip(ports, terms[:-1])}
            _flatten(subcircuits, model, inner, path + [element], separator, capacitors, devices)
        else:
            raise NetlistError(f"{element}: unknown model or subcircuit {model}")
