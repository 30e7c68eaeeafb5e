"""Voltage headroom of every kit device against its rating.

The peak is taken from the instantaneous terminal voltages, never filtered.
"""

from dataclasses import dataclass

import numpy as np

THIN_V = 1.98
THICK_OXIDE_V = 5.5
THICK_JUNCTION_V = 10.5
MIM_V = 5.0
RESISTOR_V = 5.0


def _mos_pairs(oxide_v, junction_v):
    return (
        ("g", "s", oxide_v),
        ("g", "d", oxide_v),
        ("d", "s", junction_v),
        ("d", "b", junction_v),
        ("s", "b", junction_v),
    )


# model -> (class, terminal pairs with their rating)
RATINGS = {
    "sky130_fd_pr__nfet_01v8": ("thin", _mos_pairs(THIN_V, THIN_V)),
    "sky130_fd_pr__pfet_01v8": ("thin", _mos_pairs(THIN_V, THIN_V)),
    "sky130_fd_pr__nfet_g5v0d10v5": ("thick", _mos_pairs(THICK_OXIDE_V, THICK_JUNCTION_V)),
    "sky130_fd_pr__cap_mim_m3_1": ("mim", (("c0", "c1", MIM_V),)),
    "sky130_fd_pr__res_high_po": ("resistor", (("r0", "r1", RESISTOR_V),)),
    # the extractor's name for the same resistor at 0.35 um
    "sky130_fd_pr__res_high_po_0p35": ("resistor", (("r0", "r1", RESISTOR_V),)),
}
CLASSES = ("thin", "thick", "mim", "resistor")


@dataclass
class Headroom:
    margin_v: float
    device: str
    model: str
    terminals: tuple
    nets: tuple
    time_s: float
    peak_v: float
    rating_v: float

    def describe(self):
        first, second = self.terminals
        return (
            f"{self.margin_v:.3f} V at {self.device} ({self.model}) "
            f"v{first}{second} = v({self.nets[0]}) - v({self.nets[1]}), "
            f"peak {self.peak_v:.3f} V of {self.rating_v:.2f} V at {self.time_s * 1e9:.3f} ns"
        )


def _lookup(voltages, net, length):
    if net == "0":
        return np.zeros(length)
    for key in (net, f"v({net})"):
        if key in voltages:
            values = np.asarray(voltages[key], dtype=float)
            if values.shape != (length,):
                raise ValueError(f"net {net}: {values.size} samples against {length} time points")
            if not np.all(np.isfinite(values)):
                raise ValueError(f"net {net}: NaN or infinite voltage")
            return values
    raise ValueError(f"no voltage for net {net}")


def device_headroom(devices, voltages, time):
    """Least headroom of each device, in the order given."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 1:
        raise ValueError("time must be a 1-D array")
    results = []
    for device in devices:
        if device.model not in RATINGS:
            raise ValueError(f"{device.name}: no rating for {device.model}")
        _, pairs = RATINGS[device.model]
        worst = None
        for first, second, rating in pairs:
            net_a, net_b = device.pins[first], device.pins[second]
            difference = _lookup(voltages, net_a, time.size) - _lookup(voltages, net_b, time.size)
            index = int(np.argmax(np.abs(difference)))
            peak = float(abs(difference[index]))
            candidate = Headroom(rating - peak, device.name, device.model, (first, second),
                                 (net_a, net_b), float(time[index]), peak, rating)
            if worst is None or candidate.margin_v < worst.margin_v:
                worst = candidate
        results.append(worst)
    return results


def least_headroom(devices, voltages, time):
    """Worst headroom over all devices, and the worst of each class.

    Returns (overall, {class: Headroom or None}).
    """
    if not devices:
        raise ValueError("no devices to rate")
    per_device = device_headroom(devices, voltages, time)
    overall = min(per_device, key=lambda result: result.margin_v)
    by_class = {}
    for name in CLASSES:
        members = [result for result in per_device if RATINGS[result.model][0] == name]
        by_class[name] = min(members, key=lambda result: result.margin_v) if members else None
    return overall, by_class


def saved_nets(devices):
    """Non-ground nets that the devices touch, sorted."""
    return sorted({net for device in devices for net in device.nets if net != "0"})

