#!/usr/bin/env python3
# Current density of the drawn core at 5 dBm out

import sys
from pathlib import Path

from compression import CYCLES, FREQUENCY, SETTLE_TIME, Fixture, progress, search_output
from measure import current_density, report
from measure.waveform import MeasurementError, cycle_mean

ROOT = Path(__file__).resolve().parent.parent
CELL = "epicascode_core"
LAYOUT = ROOT / "build" / "gds" / f"{CELL}.gds"
PATH_LIST = ROOT / "build" / "gds" / f"{CELL}.paths.json"

# the other drawn blocks, each with its own layout and path list
BLOCKS = ("bias_ctrl", "detector")
# bottom leg of the detector's bias divider
DIVIDER_OHMS = 99e3


def current_vectors(device):
    instance = f"@q.{device.name}.qnpn13g2"
    return f"{instance}[ic]", f"{instance}[ib]"


def path_currents(table, bench):
    """Currents in mA of the layout's DC paths, averaged over whole cycles."""
    def mean(vector):
        if vector not in table:
            raise MeasurementError(f"no waveform {vector}")
        return 1e3 * cycle_mean(table["time"], table[vector], FREQUENCY, SETTLE_TIME, CYCLES)

    def collector(device):
        return mean(current_vectors(device)[0])

    def emitter(device):
        return sum(mean(vector) for vector in current_vectors(device))

    # cells, by the emitter current of the CE, which is the largest of its cell
    groups, follower, diodes = bench.cells()
    currents = {}
    for owner, pairs in groups.items():
        emitters = [emitter(ce) for ce, _ in pairs]
        currents[f"{owner}_cell"] = max(emitters)
        if owner != "replica":
            currents[owner] = sum(emitters)
    currents["iref"] = collector(groups["replica"][0][1])

    # bias block
    # The vbias current is taken as the supply current less every collector current of the
    # stages and the replica, so it also holds bias_ctrl's own draw and reads high. The drop
    # resistor returns to the stack's middle node, so its current is the lower diode's less the
    # upper one's. The tap carries the drop and the stage 2 CB base currents, which reverse at ff
    # and 125 C, so the tap is booked by its size. The divider gets the rest of vbias after the
    # follower and the stack feed.
    currents["follower"] = emitter(follower)
    collectors = {device.collector for device in diodes}
    upper = [device for device in diodes if device.emitter in collectors]
    lower = [device for device in diodes if device not in upper]
    if len(upper) != 1 or len(lower) != 1:
        raise MeasurementError(f"{len(diodes)} diodes in the bias block, not one a level")
    currents["stack"] = emitter(upper[0])
    currents["stack_bottom"] = emitter(lower[0])
    currents["stack_drop"] = currents["stack_bottom"] - currents["stack"]
    cb_bases = sum(mean(current_vectors(cb)[1]) for _, cb in groups["stage2"])
    tap = currents["stack_drop"] + cb_bases
    currents["stack_tap"] = abs(tap)
    currents["stack_feed"] = currents["stack"] + tap
    supply = -mean("i(vsupply)")
    currents["vbias"] = supply - sum(collector(cb) for pairs in groups.values() for _, cb in pairs)
    # detector feed
    # Its HBTs' emitter currents and the divider's bottom leg, taken from the bias node's voltage,
    # which mean() returns in mV, so over ohms it gives mA.
    if bench.detector_path is None:
        raise MeasurementError("no detector in the amplifier")
    detector = [device for device in bench.devices if device.name.startswith(f"{bench.detector_path}.")]
    if not detector:
        raise MeasurementError(f"no HBT in {bench.detector_path}")
    divider = mean(f"v({bench.detector_path}.bias)") / DIVIDER_OHMS
    currents["detector"] = sum(emitter(device) for device in detector) + divider

    # The detector draws from vbias beside the core, so the core's divider gets the rest.
    currents["divider"] = currents["vbias"] - currents["follower"] - currents["stack_feed"] - currents["detector"]

    for name, value in currents.items():
        progress(f"{name}: {value:.3f} mA")
        if not value > 0:
            raise MeasurementError(f"{name} current {value:.4f} mA is not positive")
    return currents


def measure_current_density(fixture, layout=LAYOUT, path_list=PATH_LIST, blocks=BLOCKS):
    drawn = [(CELL, Path(layout), Path(path_list))]
    for block in blocks:
        folder = Path(layout).parent
        drawn.append((block, folder / f"{block}.gds", folder / f"{block}.paths.json"))
    paths = {cell: current_density.read_paths(listing, cell) for cell, _, listing in drawn}
    for device in fixture.devices:
        fixture.vectors += current_vectors(device)
    if fixture.detector_path is None:
        raise MeasurementError("no detector in the amplifier")
    fixture.vectors.append(f"v({fixture.detector_path}.bias)")

    # drive to 5 dBm out and take the currents there
    _, final = search_output(fixture)
    currents = path_currents(final.table, fixture)

    # check every path of every drawn block against the kit's limits
    rows = []
    for cell, gds, _ in drawn:
        rows += current_density.measure(gds, cell, paths[cell], currents)
    for row in rows:
        progress(str(row))
    worst = current_density.worst(rows)
    progress(f"worst: {worst}")
    return {"ratio_max": worst.ratio, "output_dbm": final.output_dbm,
            "stage2_cell_ma": currents["stage2_cell"], "stage2_ma": currents["stage2"]}


if __name__ == "__main__":
    sys.exit(report.emit("current_density", lambda: measure_current_density(Fixture("current_density"))))
