"""Bit weights of the capacitor array from its netlist, and codes from raw decisions."""
import re
from pathlib import Path

import numpy as np

from anidi.kit import corners, pdk_dir

BITS = 11
DITHER_BITS = 3
FULL_SCALE = 1023.0
MIM = "sky130_fd_pr__cap_mim_m3_1"

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(ValueError):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:(meg|[tgkmunpfa])[a-z]*)?", text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def mim_parameters(corner):
    """Area capacitance (F/um^2) and width offset (um) of cap_mim_m3_1 at a corner, from the kit."""
    cap = corners()[corner].get("cap", "nom")
    path = pdk_dir() / "continuous" / f"parameters_cap_{cap}.spice"
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\.param\s+(sw_cap_mim_ca|sw_cap_mim_dw)\s*=\s*\{([^}]*)\}", line.strip())
        if match:
            expression = match.group(2).replace("corner_factor", "1")
            if not re.fullmatch(r"[0-9eE.+\-* ]+", expression):
                raise NetlistError(f"{path}: unexpected expression {expression}")
            values[match.group(1)] = eval(expression)
    if set(values) != {"sw_cap_mim_ca", "sw_cap_mim_dw"}:
        raise NetlistError(f"{path}: MIM parameters not found")
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def mim_mismatch():
    """Kit mismatch coefficient of cap_mim_m3_1: sigma(dC/C) is this over sqrt(area in um^2)."""
    path = pdk_dir() / "continuous" / "models_global.spice"
    for line in path.read_text().splitlines():
        match = re.match(r"\+?\s*sw_mm_cmim\s*=\s*([0-9.eE+-]+)", line.strip())
        if match:
            return float(match.group(1))
    raise NetlistError(f"{path}: sw_mm_cmim not found")


def subckt_lines(text, name):
    """Logical lines of one subcircuit, continuations joined and comments dropped."""
    joined = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    body, inside, ports = [], False, None
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
            ports = [w.lower() for w in words[2:] if "=" not in w]
            continue
        if inside and words[0].lower().startswith(".ends"):
            return ports, body
        if inside:
            body.append(line)
    raise NetlistError(f"subcircuit {name} not found or not closed")


# an extracted cell ties its substrate node to ground through a tiny resistor with a huge one beside it
SHORT_OHM = 1.0
OPEN_OHM = 1e9


def capacitors(text, corner, name="cdac"):
    """(node, node, farad) for every capacitor of a subcircuit: kit MIMs and plain capacitors.

    Resistors below SHORT_OHM join their nodes and those above OPEN_OHM are dropped, as an
    extracted netlist has them; any other resistor is an error.
    """
    area, offset = mim_parameters(corner)
    ports, body = subckt_lines(text, name)
    result = []
    joined = {}

    def root(node):
        while joined.get(node, node) != node:
            node = joined[node]
        return node

    for line in body:
        words = line.split()
        kind = words[0][0].lower()
        lowered = [w.lower() for w in words]
        if kind == "x" and MIM in lowered:
            position = lowered.index(MIM)
            nodes = words[1:position]
            settings = dict(w.lower().split("=", 1) for w in words[position + 1:] if "=" in w)
            if len(nodes) != 2 or "w" not in settings or "l" not in settings:
                raise NetlistError(f"MIM instance without two nodes, w and l: {line}")
            multiple = spice_number(settings.get("mult", settings.get("m", "1")))
            width, length = spice_number(settings["w"]), spice_number(settings["l"])
            value = area * (width + offset) * (length + offset) * multiple
            result.append((nodes[0].lower(), nodes[1].lower(), value))
        elif kind == "c":
            if len(words) < 4:
                raise NetlistError(f"capacitor without a value: {line}")
            result.append((words[1].lower(), words[2].lower(), spice_number(words[3])))
        elif kind == "r":
            if len(words) < 4:
                raise NetlistError(f"resistor without a value: {line}")
            value = spice_number(words[3])
            if value < SHORT_OHM:
                first, second = root(words[1].lower()), root(words[2].lower())
                if first != second:
                    # a port keeps its name, so the inner node joins it
                    if second in ports or second in ("0", "gnd"):
                        first, second = second, first
                    joined[second] = first
            elif value <= OPEN_OHM:
                raise NetlistError(f"only shorts and opens are expected among resistors: {line}")
        elif kind == "x":
            raise NetlistError(f"unexpected subcircuit in the array: {line}")
        elif not line.startswith("."):
            raise NetlistError(f"only capacitors are expected in the array: {line}")
    if not result:
        raise NetlistError(f"no capacitor in {name}")
    result = [(root(a), root(b), value) for a, b, value in result]
    return ports, [(a, b, value) for a, b, value in result if a != b]


def bit_weights(ports, caps, extra_top=0.0):
    """Top-plate step for a unit step of each bottom plate b0..b10, with top and lsb floating."""
    top, lsb = ports[0], ports[1]
    bottoms = ports[2:2 + BITS]
    ground = set(ports[2 + BITS:]) | {"0", "gnd"}
    nodes = sorted({n for a, b, _ in caps for n in (a, b)} - ground)
    driven = set(bottoms)
    floating = [n for n in nodes if n not in driven]
    if top not in floating or lsb not in floating:
        raise NetlistError("top and lsb must be floating nodes of the array")
    index = {n: i for i, n in enumerate(floating)}
    matrix = np.zeros((len(floating), len(floating)))
    coupling = np.zeros((len(floating), BITS))
    for a, b, value in caps:
        for here, there in ((a, b), (b, a)):
            if here in index:
                matrix[index[here], index[here]] += value
                if there in index:
                    matrix[index[here], index[there]] -= value
                elif there in driven:
                    coupling[index[here], bottoms.index(there)] += value
    matrix[index[top], index[top]] += extra_top
    response = np.linalg.solve(matrix, coupling)
    return response[index[top]]


def differential_weights(weights_p, weights_n):
    """Weights in LSB of a 1023 scale, and the P-side dither weights in the same scale."""
    weights_p, weights_n = np.asarray(weights_p, float), np.asarray(weights_n, float)
    if weights_p.shape != (BITS,) or weights_n.shape != (BITS,):
        raise ValueError("eleven weights a side are needed")
    if np.any(weights_p <= 0) or np.any(weights_n <= 0):
        raise ValueError("every weight must be positive")
    total = (weights_p + weights_n) / 2
    scale = FULL_SCALE / total.sum()
    return total * scale, weights_p[:DITHER_BITS] * scale / 2


def netlist_weights(path, corner, extra_top=0.0):
    text = Path(path).read_text()
    ports, caps = capacitors(text, corner)
    weights = bit_weights(ports, caps, extra_top)
    return differential_weights(weights, weights)


def reconstruct(raw, dither, weights, dither_weights):
    """Codes in LSB: the weighted decisions less the dither of the same conversion."""
    raw = np.atleast_2d(np.asarray(raw, float))
    dither = np.atleast_2d(np.asarray(dither, float))
    if raw.shape[1] != BITS or dither.shape[1] != DITHER_BITS or raw.shape[0] != dither.shape[0]:
        raise ValueError("raw needs eleven bits and dither three, one row a conversion")
    if not np.all(np.isin(raw, (0, 1))) or not np.all(np.isin(dither, (0, 1))):
        raise ValueError("decisions and dither must be 0 or 1")
    return raw @ np.asarray(weights) - dither @ np.asarray(dither_weights)


def ideal_weights():
    weights = np.array([1, 2, 4, 8, 16, 32, 32, 64, 128, 256, 480], float)
    return weights, weights[:DITHER_BITS] / 2
