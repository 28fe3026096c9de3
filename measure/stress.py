# Peak junction stress of the HBTs

import numpy as np

from .waveform import MeasurementError


def worst(values, highest=True):
    """Return the (name, value) pair with the highest or lowest value."""
    if not values:
        raise MeasurementError("no values to pick the worst from")
    pick = max if highest else min
    name = pick(values, key=lambda key: values[key])
    return name, values[name]


def node_voltage(table, node):
    if node == "0":
        return np.zeros_like(table["time"])
    key = f"v({node})"
    if key not in table:
        raise MeasurementError(f"no waveform for node {node}")
    return table[key]


def peak_stress(table, devices):
    """Highest VCE, highest VCB, lowest VCB and highest reverse VEB of each device over the table."""
    stress = {}
    for device in devices:
        collector = node_voltage(table, device.collector)
        emitter = node_voltage(table, device.emitter)
        base = node_voltage(table, device.base)
        vce = collector - emitter
        vcb = collector - base
        stress[device.name] = {
            "vce_max": float(np.max(vce)),
            "vcb_max": float(np.max(vcb)),
            "vcb_min": float(np.min(vcb)),
            "veb_max": float(np.max(emitter - base)),
        }
    return stress


def rated_stress(peaks, devices):
    """Worst peak VCE of the HBTs whose base is not held and worst peak VCB of the CB devices."""
    def pick(key, chosen):
        name, value = worst({device.name: peaks[device.name][key] for device in chosen})
        return value, name

    return {
        "ce_vce_max_v": pick("vce_max", [d for d in devices if d.role != "cb"]),
        "cb_vcb_max_v": pick("vcb_max", [d for d in devices if d.role == "cb"]),
    }
