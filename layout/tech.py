"""SKY130 GDS layers (layer, datatype) used by the column's layout scripts."""

# drawing
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
HVTP = (78, 44)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
CAPM = (89, 44)
MET4 = (71, 20)
BOUNDARY = (235, 4)

# pins and labels, as Magic and netgen read them
LI_PIN = (67, 16)
LI_LABEL = (67, 5)
MET1_PIN = (68, 16)
MET1_LABEL = (68, 5)
MET2_PIN = (69, 16)
MET2_LABEL = (69, 5)
MET3_PIN = (70, 16)
MET3_LABEL = (70, 5)
MET4_PIN = (71, 16)
MET4_LABEL = (71, 5)

PIN = {LI: (LI_PIN, LI_LABEL), MET1: (MET1_PIN, MET1_LABEL), MET2: (MET2_PIN, MET2_LABEL), MET3: (MET3_PIN, MET3_LABEL),
       MET4: (MET4_PIN, MET4_LABEL)}

GRID = 0.005


# device sizes come from the block netlists, so a resize reaches the layout
import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    W: float
    L: float
    nf: int

    @property
    def polarity(self):
        return "p" if "pfet" in self.model else "n"


def devices(block):
    """Every MOSFET of blocks/BLOCK.spice, as {subckt: {name: Device}}."""
    found = {}
    subckt = None
    for line in (ROOT / "blocks" / f"{block}.spice").read_text().splitlines():
        words = line.partition(" $ ")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            subckt = found.setdefault(words[1], {})
        elif words[0].lower() == ".ends":
            subckt = None
        elif subckt is not None and words[0][0] in "Xx" and len(words) > 5 and "__" in words[5]:
            fields = dict(re.findall(r"(\w+)=(\S+)", " ".join(words[6:])))
            subckt[words[0]] = Device(words[0], tuple(words[1:5]), words[5].split("__")[-1],
                                      float(fields["W"]), float(fields["L"]), int(fields.get("nf", 1)))
    if not found:
        raise ValueError(f"blocks/{block}.spice holds no subcircuit")
    return found
