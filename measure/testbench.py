# Transient testbench around the whole amplifier

import os
import sys
from pathlib import Path
from string import Template

from . import netlist, spice
from .waveform import MeasurementError, read_table

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "epicascode.spice"
CONTROLS = ROOT / "benches" / "controls.spice"
TOP_PORTS = ["rf_in", "rf_out", "vdet", "vref", "iref_in", "vcc", "vdig", "enable", "trim3", "trim2", "trim1", "trim0", "0"]
CORE = "epicascode_core"
DRAWN = (CORE, "bias_ctrl", "detector")
CELL_COUNTS = {"stage1": 4, "stage2": 10, "replica": 1}

# stage currents in the collector feed inductors
STAGE_FEEDS = {
    "stage1": "i(l.xdut.xamplifier.xinterstage.xfeed.lcoil)",
    "stage2": "i(l.xdut.xamplifier.xoutput.xfeed.lcoil)",
}


def progress(message):
    print(message, file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


class AmplifierBench:
    """epicascode as instance xdut of a deck template, with every HBT listed by role."""

    def __init__(self, prefix, top=TOP, extra_nodes=()):
        self.prefix = prefix
        self.top = Path(top).resolve()
        self.header = Path(environment("SIGNOFF_HEADER"))
        self.netlist = Path(environment("SIGNOFF_NETLIST"))
        self.folder = Path(environment("SIGNOFF_DIR"))
        self.folder.mkdir(parents=True, exist_ok=True)
        self.environment = spice.prepare(self.folder)
        self.count = 0

        # The drawn blocks must come from the netlist alone, because ngspice keeps the first of two
        # definitions and only warns.
        defined = netlist.read_subcircuits([self.top])
        for cell in DRAWN:
            if cell in defined:
                raise MeasurementError(f"{self.top} defines {cell} again")
        subcircuits = netlist.read_subcircuits([self.netlist, self.top])
        if CORE not in subcircuits:
            raise MeasurementError(f"{self.netlist} has no {CORE}")
        # name the source of each drawn block, from the comment above its definition
        titles = []
        comment = ""
        for line in self.netlist.read_text().splitlines():
            words = line.split()
            if line.startswith("*"):
                comment = line.lstrip("* ").strip()
            elif len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in DRAWN:
                titles.append(comment if words[1].lower() in comment.lower() else f"{words[1]}, untitled")
        progress(f"netlist: {self.netlist.resolve()} ({'; '.join(titles)})")

        # list the HBTs
        instances = {}
        self.devices = netlist.flatten_hbts(
            subcircuits, "epicascode", "xdut", TOP_PORTS, instances)
        cores = [(path, mapping) for path, (name, mapping) in instances.items() if name == CORE]
        if len(cores) != 1:
            raise MeasurementError(f"{len(cores)} instances of {CORE}, expected one")
        self.core_path, self.core_ports = cores[0]
        detectors = [path for path, (name, _) in instances.items() if name == "detector"]
        self.detector_path = detectors[0] if len(detectors) == 1 else None
        progress(f"{len(self.devices)} HBTs: "
                 f"{sum(d.role == 'ce' for d in self.devices)} CE, "
                 f"{sum(d.role == 'cb' for d in self.devices)} CB")

        nodes = set(extra_nodes)
        for device in self.devices:
            nodes.update((device.collector, device.base, device.emitter))
        nodes.discard("0")
        self.vectors = [f"v({node})" for node in sorted(nodes)] + ["i(vsupply)"]

    def cells(self):
        """CE and CB pairs of stage 1, stage 2 and the replica, the follower, and the diodes."""
        common_base = {device.emitter: device for device in self.devices if device.role == "cb"}
        owners = {self.core_ports["c1"]: "stage1", self.core_ports["c2"]: "stage2",
                  self.core_ports["iref"]: "replica"}
        groups = {"stage1": [], "stage2": [], "replica": []}

        # sort the CE devices by the collector of the CB above them
        for device in self.devices:
            if device.role == "ce":
                above = common_base.get(device.collector)
                owner = owners.get(above.collector) if above else None
                if owner is None:
                    raise MeasurementError(f"{device.name} sits under no stage and no replica")
                groups[owner].append((device, above))
        for owner, count in CELL_COUNTS.items():
            if len(groups[owner]) != count:
                raise MeasurementError(f"{len(groups[owner])} CE devices in {owner}, expected {count}")

        # The detector's devices are neither stacked nor diodes, so look for the follower in the core alone.
        followers = [device for device in self.devices
                     if device.role == "other" and device.name.startswith(f"{self.core_path}.")]
        if len(followers) != 1:
            raise MeasurementError(f"{len(followers)} followers, expected one")
        diodes = [device for device in self.devices if device.role == "diode"]
        return groups, followers[0], diodes

    def core_net(self, name):
        """A net of the core by its schematic name: a port's outside net, or an inner net of the core's own level."""
        return self.core_ports.get(name, f"{self.core_path}.{name}")

    def simulate(self, template, **values):
        """Write one deck from the template, run it and return its table."""
        self.count += 1
        name = f"{self.prefix}{self.count}"
        deck = self.folder / f"{name}.sp"
        data = self.folder / f"{name}.txt"
        deck.write_text(Template(Path(template).read_text()).substitute(
            header=self.header.resolve(),
            netlist=self.netlist.resolve(),
            top=self.top,
            controls=CONTROLS,
            vectors=" ".join(self.vectors),
            data=data.name,
            **values))
        if data.exists():
            data.unlink()
        spice.run(deck, self.environment)
        table = read_table(data, self.vectors)
        data.unlink()
        return name, table
