"""Parts of the bias block whose noise reaches the ring's rail, by the instance names of analog/bias.sp."""

import re

import numpy as np

# first match wins, and a device that matches none counts as "other"
PARTS = (
    ("reference", re.compile(r"^(xgap\d+|xgm\d+|xgs|nextra|rgtail|rgsd|rgso|rgsref|rgsbias|ribias|rg\d|rsu|nsense|nkick)\.?")),
    ("filter resistor", re.compile(r"^rvstab$")),
    ("amplifier", re.compile(r"^(xra\d+|rrtail|nrpass|rrail)\.?")),
    ("divider", re.compile(r"^(rrtop|rrbottom)$")),
)
OTHER = "other"
NAMES = tuple(name for name, _ in PARTS) + (OTHER,)
VECTOR = re.compile(r"^onoise_[a-z0-9]+\.(.+)$")


class RailPartsError(ValueError):
    pass


def part_of(device):
    """Part of one device path below the bias instance, for example 'xra1.nfb' or 'rvstab'."""
    device = device.lower()
    for name, pattern in PARTS:
        if pattern.match(device):
            return name
    return OTHER


def split(vectors, instance):
    """Sum ngspice's per-device output noise vectors (V/sqrt(Hz), named onoise_<kind>.<instance>.<device>)
    into the parts' densities in V^2/Hz. Vectors of devices outside the instance are refused, and so is a
    set with none of the instance's devices."""
    prefix = instance.lower() + "."
    sums = {}
    for name, values in vectors.items():
        found = VECTOR.match(name.lower())
        if not found or found.group(1) in ("spectrum", "total"):
            continue
        path = found.group(1)
        if not path.startswith(prefix):
            raise RailPartsError(f"noise vector {name} lies outside the instance {instance}")
        density = np.asarray(values, dtype=float) ** 2
        part = part_of(path[len(prefix):])
        sums[part] = sums[part] + density if part in sums else density
    if not sums:
        raise RailPartsError(f"no noise vector of the instance {instance}")
    return sums
