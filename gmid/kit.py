"""Kit, corner and device definitions shared by the sweeps and the lookup."""

import os
import re
from dataclasses import dataclass
from pathlib import Path

DEFAULT_KIT = "sky130A"
MODEL_LIBRARY = Path("libs.tech/combined/sky130.lib.spice")
MODEL_PREFIX = "sky130_fd_pr__"


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temperature: float


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str

    @property
    def model(self):
        return MODEL_PREFIX + self.name

    @property
    def sign(self):
        return -1.0 if self.polarity == "p" else 1.0


# The kit's ss section keeps R and C nominal. Our tables hold transistors only,
# so the R and C skew of the locked corners does not enter them.
CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 27.0),
    "ss": Corner("ss", "ss", 1.62, -40.0),
    "ff": Corner("ff", "ff", 1.98, 100.0),
    "sf": Corner("sf", "sf", 1.62, 100.0),
    "fs": Corner("fs", "fs", 1.62, 100.0),
    "ss_hot": Corner("ss_hot", "ss", 1.62, 100.0),
}

DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "n"),
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n"),
    "pfet_01v8": Device("pfet_01v8", "p"),
    "pfet_01v8_hvt": Device("pfet_01v8_hvt", "p"),
}

WIDTHS = {"bitcell": 0.42, "periphery": 2.0}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise ValueError(f"unknown corner {name!r}, expected one of {', '.join(CORNERS)}") from None


def device(name):
    name = name.removeprefix(MODEL_PREFIX)
    try:
        return DEVICES[name]
    except KeyError:
        raise ValueError(f"unknown device {name!r}, expected one of {', '.join(DEVICES)}") from None


def width(name):
    try:
        return WIDTHS[name]
    except KeyError:
        raise ValueError(f"unknown width {name!r}, expected one of {', '.join(WIDTHS)}") from None


def default_kit():
    return os.environ.get("PDK") or DEFAULT_KIT


def model_library(kit=None):
    kit = kit or default_kit()
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set, so kit {kit!r} cannot be found; "
                       "set PDK_ROOT to the folder that holds the kit")
    if not Path(root).is_dir():
        raise KitError(f"PDK_ROOT={root} is not a folder, so kit {kit!r} cannot be found")
    path = Path(root) / kit / MODEL_LIBRARY
    if not path.is_file():
        raise KitError(f"kit {kit!r} not found: {path} does not exist "
                       f"(kits under PDK_ROOT={root}: {', '.join(_kits(root)) or 'none'})")
    return path


def _kits(root):
    return sorted(p.parent.parent.parent.name for p in Path(root).glob("*/" + str(MODEL_LIBRARY)))


def length_bins(library, device):
    """L edges (um) of the model bins behind a device; the models lose slope continuity there."""
    models = Path(library).parent / "continuous" / "models_fet.spice"
    text = models.read_text()
    instance = re.search(rf"^M{re.escape(device.model)}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)",
                         text, re.MULTILINE | re.IGNORECASE)
    if instance is None:
        raise KitError(f"{models}: no instance line for {device.model}")
    base = re.escape(instance.group(1))
    edges = set()
    for card in re.finditer(rf"^\.model\s+{base}\.\d+\s+\w+\s*\n((?:\+.*\n)+)", text, re.MULTILINE | re.IGNORECASE):
        limits = dict(re.findall(r"\b(lmin|lmax)\s*=\s*([-+0-9.eE]+)", card.group(1), re.IGNORECASE))
        if len(limits) != 2:
            raise KitError(f"{models}: a bin of {instance.group(1)} lacks lmin or lmax")
        edges.update(round(float(value) * 1e6, 4) for value in limits.values())
    if not edges:
        raise KitError(f"{models}: no model bins found for {instance.group(1)}")
    return sorted(edges)
