# HBTs of a SPICE netlist, flattened

from dataclasses import dataclass, field
from pathlib import Path

from .waveform import MeasurementError

HBT_MODELS = ("npn13g2",)


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Hbt:
    name: str
    collector: str
    base: str
    emitter: str
    role: str = "other"


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        # drop inline comments
        for marker in (" ;", "\t;", " $ ", "\t$ "):
            if marker in line:
                line = line[:line.index(marker)].rstrip()
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(paths, subcircuits=None):
    """Read subcircuit definitions, following .include; the first definition wins."""
    subcircuits = {} if subcircuits is None else subcircuits
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasurementError(f"{path}: no netlist")
        current = None
        for line in _logical_lines(path.read_text()):
            tokens = line.lower().split()
            keyword = tokens[0]
            if keyword == ".include" and current is None and len(tokens) > 1:
                included = line.split()[1].strip("'\"")
                read_subcircuits([path.parent / included], subcircuits)
            elif keyword == ".subckt":
                if len(tokens) < 2:
                    raise MeasurementError(f"{path}: .subckt with no name")
                ports = []
                for token in tokens[2:]:
                    if "=" in token or token == "params:":
                        break
                    ports.append(token)
                current = Subcircuit(tokens[1], ports)
            elif keyword == ".ends":
                if current is None:
                    raise MeasurementError(f"{path}: .ends with no .subckt")
                subcircuits.setdefault(current.name, current)
                current = None
            elif keyword.startswith("x") and current is not None:
                nodes = [token for token in tokens[1:] if "=" not in token]
                if len(nodes) < 2:
                    raise MeasurementError(f"{path}: instance {tokens[0]} has no subcircuit")
                current.instances.append((keyword, nodes[:-1], nodes[-1]))
        if current is not None:
            raise MeasurementError(f"{path}: .subckt {current.name} has no .ends")
    return subcircuits


def flatten_hbts(subcircuits, top, instance, nodes, instances=None):
    """List every HBT below one instance of `top`, with flat node names as ngspice gives them.

    When a dictionary is given as `instances`, each subcircuit instance is
    entered in it by path, as its subcircuit name and its port-to-node map.
    """
    hbts = []

    def walk(name, path, connections, depth):
        if depth > 20:
            raise MeasurementError(f"subcircuit {name} nests too deep")
        definition = subcircuits[name]
        if len(connections) != len(definition.ports):
            raise MeasurementError(
                f"{path}: {len(connections)} nodes for the {len(definition.ports)} ports of {name}")
        mapping = dict(zip(definition.ports, connections))
        if instances is not None:
            instances[path] = (name, mapping)

        def flat(node):
            if node in mapping:
                return mapping[node]
            return "0" if node == "0" else f"{path}.{node}"

        for child, child_nodes, model in definition.instances:
            child_path = f"{path}.{child}"
            if model in HBT_MODELS:
                if len(child_nodes) < 3:
                    raise MeasurementError(f"{child_path}: HBT with {len(child_nodes)} nodes")
                collector, base, emitter = (flat(node) for node in child_nodes[:3])
                hbts.append(Hbt(child_path, collector, base, emitter))
            elif model in subcircuits:
                walk(model, child_path, [flat(node) for node in child_nodes], depth + 1)

    top = top.lower()
    if top not in subcircuits:
        raise MeasurementError(f"no subcircuit {top}")
    walk(top, instance.lower(), [node.lower() for node in nodes], 0)
    if not hbts:
        raise MeasurementError(f"no HBT below {instance}")

    # name each device's role from the stack
    # A device whose emitter is another's collector is a common-base device,
    # and one whose collector is another's emitter is a common-emitter device.
    # A device with its base on its collector is a diode, wherever it stacks.
    collectors = {hbt.collector for hbt in hbts}
    emitters = {hbt.emitter for hbt in hbts}
    for hbt in hbts:
        if hbt.base == hbt.collector:
            hbt.role = "diode"
        elif hbt.emitter in collectors:
            hbt.role = "cb"
        elif hbt.collector in emitters:
            hbt.role = "ce"
    return hbts
