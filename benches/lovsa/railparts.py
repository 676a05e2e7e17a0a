"""Parts of the bias block whose noise reaches the ring's rail, by the instance names of analog/bias.sp."""

import re

import numpy as np

# first match wins, and a device that matches none counts as "other"
PARTS = (
    ("reference", re.compile(r"^(xgap\d+|xgm\d+|nextra|rgtail|rgsd|rgso|ndrive|rgsdrive|nbias|rgsbias|ribias|rg\d"
                             r"|rsu|nsense|nkick)(\.|$)")),
    ("filter resistor", re.compile(r"^(rvstab|nbypassn|nbypassp)$")),
    ("amplifier", re.compile(r"^(xra\d+|rrtail|nrpass|rrail)(\.|$)")),
    ("divider", re.compile(r"^(rrtop|rrbottom)$")),
)
OTHER = "other"
NAMES = tuple(name for name, _ in PARTS) + (OTHER,)
VECTOR = re.compile(r"^onoise_[a-z0-9]+\.(.+)$")

# ngspice writes each device's output noise and then its components under the device's name with one of
# these endings, so a component is skipped wherever its device's own vector is present
COMPONENTS = ("1overf", "corl", "id", "igb", "igbd", "igbs", "igd", "igs", "rd", "rg", "rs", "thermal", "shot")


class RailPartsError(ValueError):
    pass


def part_of(device):
    """Part of one device path below the bias instance, for example 'xra1.nfb' or 'rvstab'."""
    device = device.lower()
    for name, pattern in PARTS:
        if pattern.match(device):
            return name
    return OTHER


def is_component(name, names):
    stem, _, ending = name.rpartition("_")
    return bool(stem) and ending in COMPONENTS and stem in names


def split(vectors, instance):
    """Sum ngspice's per-device output noise vectors (V/sqrt(Hz), named onoise_<kind>.<instance>.<device>)
    into the parts' densities in V^2/Hz. Vectors of devices outside the instance are refused, and so are a
    set with none of the instance's devices and values that are not finite numbers of one length."""
    prefix = instance.lower() + "."
    names = {name.lower() for name in vectors}
    sums = {}
    length = None
    for name, values in vectors.items():
        found = VECTOR.match(name.lower())
        if not found or found.group(1) in ("spectrum", "total") or is_component(name.lower(), names):
            continue
        path = found.group(1)
        if not path.startswith(prefix):
            raise RailPartsError(f"noise vector {name} lies outside the instance {instance}")
        try:
            density = np.asarray(values, dtype=float) ** 2
        except (TypeError, ValueError) as error:
            raise RailPartsError(f"noise vector {name} holds no numbers: {error}") from error
        if density.ndim != 1 or not np.all(np.isfinite(density)):
            raise RailPartsError(f"noise vector {name} is not one row of finite numbers")
        if length is not None and len(density) != length:
            raise RailPartsError(f"noise vector {name} has {len(density)} points, not {length}")
        length = len(density)
        part = part_of(path[len(prefix):])
        sums[part] = sums[part] + density if part in sums else density
    if not sums:
        raise RailPartsError(f"no noise vector of the instance {instance}")
    return sums
