"""Stacked-strip generator shared by the periphery cells of the column."""

import itertools
import math
from dataclasses import dataclass, field

import gdstk

from layout import tech

# Every device of a cell sits in one vertical diffusion strip with horizontal
# gates. Gate pads are on the strip's left, so gate nets run on met2 tracks
# there, and source and drain bars reach met2 tracks over and right of the
# strip. A net that needs both sides is joined by a met1 band across the cell.
# Lengths are integer nanometres until the polygons are written.

NM = 1000
UNIT = round(tech.GRID * NM)

# logic rules, nm
CONTACT = 170          # licon, mcon
VIA = 150
DIFF_LICON = 60        # diff enclosure of licon
LICON_GATE = 55
POLY_LICON = 50        # poly enclosure of licon, 80 on the opposite pair
POLY_LICON_WIDE = 80
POLY_SPACE = 210
LI_LICON = 80
TAP_LICON = 120
MCON_PITCH = 360
M1_MCON_WIDE = 60
M1_VIA = 55
M1_VIA_WIDE = 85
M2_VIA_WIDE = 85
METAL_SPACE = 140      # met1 and met2
DIFF_SPACE = 270
ENDCAP = 130
IMPLANT = 125
WELL_PDIFF = 180
WELL_NDIFF = 340
WELL_SPACE = 1270
VT_GATE = 180
VT_SPACE = 380
NPC_LICON = 100
MIN_WIDTH = 420

# strip pitches, nm
TRACK = 140            # met2 track, widened to a via1 pad only at each via
TRACK_PAD = 260
TRACK_PITCH = 340      # a pad 130 off its centre keeps 140 from the next track
STUB = 260             # met1 stub height
STUB_MIN = 340         # stub length that meets the met1 area rule
GATE_PITCH = 480       # gate pads 270 tall, poly space 210
PAD_TO_DIFF = 280      # poly licon to the strip's left edge, keeps li 170 apart
PAD_LEAST_X = 270      # a gate pad's poly half a poly space inside the cell
STRIP_TO_TRACK = 100   # first right track off the strip edge, keeps met1 stubs apart
BAND = 260             # met1 band height
BAND_GAP = 200         # diffusion edge to a band
RAIL = 480
TAP = 410
SECTION_GAP = WELL_PDIFF + WELL_NDIFF + 80
EDGE = 200
JOG_PITCH = 340
JOG_MARGIN = 60
PIN_LENGTH = 500
SIDE = METAL_SPACE // 2   # a column's own met1 stays this far off the side edges
TAP_REACH = 14000      # Magic's LU.2 and LU.3 allow 15 um


def nm(value_um):
    return round(value_um * NM / UNIT) * UNIT


def snap_up(value):
    return -(-value // UNIT) * UNIT


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0 / NM, y0 / NM), (x1 / NM, y1 / NM), layer=layer[0], datatype=layer[1]))


def pin(cell, pins, net, layer, x0, y0, x1, y1):
    pin_layer, label_layer = tech.PIN[layer]
    box(cell, pin_layer, x0, y0, x1, y1)
    cell.add(gdstk.Label(net, ((x0 + x1) / 2 / NM, (y0 + y1) / 2 / NM), layer=label_layer[0], texttype=label_layer[1]))
    pins[net] = (layer, (x0 / NM, y0 / NM, x1 / NM, y1 / NM))


def square(cell, layer, x, y, size=CONTACT):
    box(cell, layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


# fingers

@dataclass
class Finger:
    """One gate of a device, `low` and `high` its bottom and top terminals."""
    device: tech.Device
    low: str
    gate: str
    high: str
    width: int

    @property
    def polarity(self):
        return self.device.polarity


def split(device, max_width, pairs=False):
    """Finger widths: equal where the width divides on the grid, an even count when pairs is set."""
    units = round(device.W * NM / UNIT)
    least = max(1, math.ceil(units * UNIT / max_width))
    counts = [n for n in range(least, 33) if units % n == 0 and units // n * UNIT >= MIN_WIDTH]
    if pairs:
        counts = [n for n in counts if n % 2 == 0] or [1]
    if counts:
        return [units // counts[0] * UNIT] * counts[0]

    # no equal split on the grid, so the first fingers take one grid step more
    base, extra = divmod(units, least)
    if base * UNIT < MIN_WIDTH:
        return [units * UNIT]
    return [(base + 1) * UNIT] * extra + [base * UNIT] * (least - extra)


def fingers(device, widths, flip=False):
    drain, gate, source, _ = device.nodes
    out = []
    for index, width in enumerate(widths):
        low, high = (source, drain) if (index % 2 == 0) != flip else (drain, source)
        out.append(Finger(device, low, gate, high, width))
    return out


def device_fingers(device, max_width, flip=False):
    return fingers(device, split(device, max_width), flip)


def series(devices, max_width):
    """Fingers of devices in a row, each turned so that it shares diffusion with the one before."""
    out = []
    for index, device in enumerate(devices):
        options = [device_fingers(device, max_width, flip) for flip in (False, True)]
        chosen = options[0]
        if out:
            chosen = next((option for option in options if option[0].low == out[-1].high), chosen)
        elif index + 1 < len(devices):
            after = devices[index + 1].nodes[0::2]
            chosen = next((option for option in options if option[-1].high in after), chosen)
        out += chosen
    return out


def interleave(first, second, max_width):
    """Fingers of a matched pair in the order A B B A, or A B when they do not split alike."""
    widths = split(first, max_width, pairs=True)
    if len(widths) == 1 or split(second, max_width, pairs=True) != widths:
        widths = None
    orders = []
    for flip_first in (False, True):
        for flip_second in (False, True):
            if widths is None:
                orders.append(fingers(first, [nm(first.W)], flip_first) + fingers(second, [nm(second.W)], flip_second))
            else:
                a = fingers(first, widths, flip_first)
                b = fingers(second, widths, flip_second)
                half = len(widths) // 2
                orders.append(a[:half] + b[:half] + b[half:] + a[half:])
    return min(orders, key=lambda order: len(chain(order)))


def dummy(like, rail):
    """A shorted finger with the size and model of `like`, every terminal on the rail."""
    device = tech.Device(f"dummy_{like.device.name}", (rail, rail, rail, rail), like.device.model,
                         like.width / NM, like.device.L, 1)
    return Finger(device, rail, rail, rail, like.width)


# stack items

@dataclass
class Island:
    fingers: list
    y0: int = 0
    contacts: list = field(default_factory=list)   # (net, y)
    gates: list = field(default_factory=list)      # (net, y, L)
    group: object = None                            # islands of one matched row stay together

    @property
    def polarity(self):
        return self.fingers[0].polarity

    @property
    def width(self):
        return self.fingers[0].width

    @property
    def model(self):
        return self.fingers[0].device.model

    def place(self, y0):
        self.y0 = y0
        y = y0 + DIFF_LICON + CONTACT // 2
        self.contacts = [(self.fingers[0].low, y)]
        self.gates = []
        for finger in self.fingers:
            length = nm(finger.device.L)
            half = max(snap_up(CONTACT // 2 + LICON_GATE + length // 2), GATE_PITCH // 2)
            self.gates.append((finger.gate, y + half, length))
            y += 2 * half
            self.contacts.append((finger.high, y))
        self.y1 = y + CONTACT // 2 + DIFF_LICON
        return self.y1


@dataclass
class Band:
    net: str
    height: int = BAND
    pin: bool = True
    shared: bool = False   # runs edge to edge and joins the next column's


@dataclass
class Rail:
    net: str


def chain(fingers_in_order):
    """Islands of shared diffusion: a finger joins the one below when they share a terminal."""
    islands = []
    for finger in fingers_in_order:
        last = islands[-1].fingers[-1] if islands else None
        if (last is not None and last.high == finger.low and last.width == finger.width
                and last.device.model == finger.device.model):
            islands[-1].fingers.append(finger)
        else:
            islands.append(Island([finger]))
    return islands


# the strip

class Strip:
    def __init__(self, name, items, edges=None, width=None, targets=None, matched=(), strapped=()):
        """items bottom to top; edges maps a source/drain net to "top" or "bottom".

        width (um) widens the cell to a column pitch, and targets (um) moves an
        edge net's pin to a given x through a met2 jog at that edge. The rails of
        a strapped net are joined outside the cell, so its tracks only run to the
        nearest rail.
        """
        self.name = name
        self.items = [part for item in items for part in (item if isinstance(item, list) else [item])]
        self.edges = edges or {}
        self.least_width = nm(width) if width else 0
        self.targets = {net: nm(x) for net, x in (targets or {}).items()}
        self.matched = matched
        self.strapped = set(strapped)
        self.cell = gdstk.Cell(name)
        self.pins = {}

    def jog_zone(self, edge):
        nets = [net for net, side in self.edges.items() if side == edge]
        if not any(net in self.targets for net in nets):
            return 0
        return len(nets) * JOG_PITCH + JOG_MARGIN

    def stack(self):
        y = EDGE + self.jog_zone("bottom")
        last_diff = None
        self.placed = []
        for item in self.items:
            if isinstance(item, Island):
                if last_diff is not None:
                    kind, top = last_diff
                    gap = DIFF_SPACE if kind == item.polarity else SECTION_GAP
                    y = max(y, top + gap)
                top = item.place(y)
                self.placed.append((item, y, top))
                last_diff = (item.polarity, top)
                y = top + BAND_GAP
            elif isinstance(item, Rail):
                kind = "n" if item.net == "VSS" else "p"
                if last_diff is not None:
                    gap = DIFF_SPACE if last_diff[0] == kind else SECTION_GAP
                    y = max(y, last_diff[1] + gap - (RAIL - TAP) // 2)
                self.placed.append((item, y, y + RAIL))
                last_diff = (kind, y + (RAIL + TAP) // 2)
                y += RAIL + BAND_GAP
            else:
                self.placed.append((item, y, y + item.height))
                y += item.height + BAND_GAP
        self.height = y - BAND_GAP + EDGE + self.jog_zone("top")

    def connections(self):
        """Per side, the y of every point a net must reach on its met2 track."""
        left, right, bands, rails = {}, {}, {}, {}
        for item, y0, y1 in self.placed:
            if isinstance(item, Island):
                for net, y, _ in item.gates:
                    left.setdefault(net, []).append(y)
                for net, y in item.contacts:
                    right.setdefault(net, []).append(y)
            else:
                bands.setdefault(item.net, []).append((y0 + y1) // 2)
                if isinstance(item, Rail):
                    rails.setdefault(item.net, []).append((y0 + y1) // 2)
        for side in (left, right):
            for net in list(side):
                single = len(side[net]) == 1 and net not in bands and net not in self.edges
                other = right if side is left else left
                if single and net not in other:
                    del side[net]
        for net in set(left) | set(right):
            sides = [side for side in (left, right) if net in side]
            if len(sides) == 2 and net not in bands:
                raise ValueError(f"{self.name}: {net} reaches both sides but has no band to join them")
            self.reach(net, sides, bands.get(net, []), net in right)

        # strapped nets: one track piece per rail
        for side in (left, right):
            for net in [net for net in side if net in self.strapped and net not in self.edges]:
                pieces = self.cut(side[net], rails.get(net, []))
                if len(pieces) > 1:
                    del side[net]
                    side.update({f"{net}#{index}": piece for index, piece in enumerate(pieces)})
        return left, right

    @staticmethod
    def cut(points, rails):
        """Points split at the widest gap between each two rails, so every piece holds a rail."""
        points = sorted(set(points))
        reached = [y for y in points if y in rails]
        cuts = set()
        for low, high in zip(reached, reached[1:]):
            between = [y for y in points if low <= y <= high]
            _, after = max((upper - lower, lower) for lower, upper in zip(between, between[1:]))
            cuts.add(after)
        pieces = [[]]
        for y in points:
            pieces[-1].append(y)
            if y in cuts:
                pieces.append([])
        return [piece for piece in pieces if piece]

    def reach(self, net, sides, bands, on_right):
        """Stretch each side's track over the fewest bands that join the net up."""
        if not bands:
            return
        spans = [[min(side[net]), max(side[net])] for side in sides]
        if net in self.edges and on_right:
            if self.edges[net] == "top":
                spans[-1][1] = self.height
            else:
                spans[-1][0] = 0

        def covered(span, band):
            return span[0] <= band <= span[1]

        def cost(span, band):
            return max(0, span[0] - band, band - span[1])

        # every band is reached, by the side that stretches least
        for band in bands:
            if not any(covered(span, band) for span in spans):
                best = min(spans, key=lambda span: cost(span, band))
                best[0], best[1] = min(best[0], band), max(best[1], band)

        # every side touches a band, and two sides share one
        for span in spans:
            if not any(covered(span, band) for band in bands):
                band = min(bands, key=lambda band: cost(span, band))
                span[0], span[1] = min(span[0], band), max(span[1], band)
        if len(spans) == 2 and not any(covered(spans[0], band) and covered(spans[1], band) for band in bands):
            options = [(cost(spans[index], band), index, band) for index in (0, 1) for band in bands
                       if covered(spans[1 - index], band)]
            _, index, band = min(options)
            spans[index][0], spans[index][1] = min(spans[index][0], band), max(spans[index][1], band)
        for side, span in zip(sides, spans):
            side[net] = sorted(set(side[net]) | {band for band in bands if covered(span, band)})

    def pack(self, name, side, ends):
        """Greedy interval packing of nets onto tracks, index 0 next to the strip.

        A matched group sits on neighbouring tracks in its given order, left to
        right, and the nets at mirrored places in it share one span, so each
        pair of wires is equally long and has like neighbours.
        """
        for net, ys in side.items():
            low, high = min(ys) - VIA // 2 - M2_VIA_WIDE, max(ys) + VIA // 2 + M2_VIA_WIDE
            if ends.get(net) == "bottom":
                low = 0
            if ends.get(net) == "top":
                high = self.height
            self.span[(name, net)] = (low, high)
        units = []
        for group in self.matched:
            nets = [net for net in group if net in side]
            if len(nets) < 2:
                continue
            if name == "left":
                nets.reverse()
            for first, second in zip(nets, nets[::-1]):
                low = min(self.span[(name, first)][0], self.span[(name, second)][0])
                high = max(self.span[(name, first)][1], self.span[(name, second)][1])
                self.span[(name, first)] = self.span[(name, second)] = (low, high)
            units.append((min(self.span[(name, net)][0] for net in nets), nets))
        grouped = {net for _, nets in units for net in nets}
        units += [(self.span[(name, net)][0], [net]) for net in side if net not in grouped]
        units.sort(key=lambda unit: (unit[0], unit[1]))

        tops, where = [], {}
        for _, nets in units:
            index = 0
            while not all(index + offset >= len(tops) or tops[index + offset] + METAL_SPACE <= self.span[(name, net)][0]
                          for offset, net in enumerate(nets)):
                index += 1
            for offset, net in enumerate(nets):
                if index + offset >= len(tops):
                    tops.append(0)
                tops[index + offset] = self.span[(name, net)][1]
                where[net] = index + offset
        return where, len(tops)

    def tap_wanted(self):
        """Where a rail must go so that every diffusion is within the latch-up reach of its tap."""
        taps = {"n": [], "p": []}
        for item, y0, y1 in self.placed:
            if isinstance(item, Rail):
                mid = (y0 + y1) // 2
                taps["n" if item.net == "VSS" else "p"].append((mid - TAP // 2, mid + TAP // 2))
        for index, (item, y0, y1) in enumerate(self.placed):
            if not isinstance(item, Island):
                continue
            reach = [max(item.y1 - high, low - item.y0) for low, high in taps[item.polarity]]
            if reach and min(reach) <= TAP_REACH:
                continue
            start = end = index
            while item.group is not None and start > 0 and getattr(self.placed[start - 1][0], "group", None) is item.group:
                start -= 1
            while item.group is not None and end + 1 < len(self.placed) and getattr(self.placed[end + 1][0], "group", None) is item.group:
                end += 1
            before = self.placed[start - 1][0] if start > 0 else None
            if isinstance(before, Island) and before.polarity == item.polarity:
                return start, "VSS" if item.polarity == "n" else "VDD"
            return end + 1, "VSS" if item.polarity == "n" else "VDD"
        return None

    def build(self):
        for _ in range(len(self.items)):
            self.stack()
            wanted = self.tap_wanted()
            if wanted is None:
                break
            index, net = wanted
            self.items.insert(index, Rail(net))
        left, right = self.connections()
        self.span = {}
        left_tracks, left_count = self.pack("left", left, {})
        right_tracks, right_count = self.pack("right", right, self.edges)

        islands = [item for item, _, _ in self.placed if isinstance(item, Island)]
        widest = max(island.width for island in islands)
        pad_x = max(PAD_LEAST_X, EDGE + (left_count - 1) * TRACK_PITCH)
        diff_left = pad_x + CONTACT // 2 + PAD_TO_DIFF
        right_x = diff_left + STRIP_TO_TRACK
        self.width = snap_up(max(right_x + (right_count - 1) * TRACK_PITCH + EDGE, self.least_width,
                                 diff_left + widest + ENDCAP + POLY_SPACE // 2))
        self.diff_left, self.pad_x = diff_left, pad_x
        track_x = {("left", net): pad_x - index * TRACK_PITCH for net, index in left_tracks.items()}
        track_x.update({("right", net): right_x + index * TRACK_PITCH for net, index in right_tracks.items()})
        self.track_x = track_x

        self.plan_jogs()
        for island in islands:
            self.draw_island(island)
        self.draw_layers()
        for item, y0, y1 in self.placed:
            if isinstance(item, Rail):
                self.draw_rail(item, y0)
            elif isinstance(item, Band):
                inset = 0 if item.shared else SIDE
                box(self.cell, tech.MET1, inset, y0, self.width - inset, y1)
                if item.pin:
                    pin(self.cell, self.pins, item.net, tech.MET1, inset, y0, self.width - inset, y1)
        self.draw_tracks(left, right)
        box(self.cell, tech.BOUNDARY, 0, 0, self.width, self.height)
        return self.cell, self.pins

    def draw_island(self, island):
        cell, x0 = self.cell, self.diff_left
        x1 = x0 + island.width
        box(cell, tech.DIFF, x0, island.y0, x1, island.y1)

        # contact bars
        count = max(1, (island.width - 2 * DIFF_LICON - CONTACT) // (2 * CONTACT) + 1)
        span = count * CONTACT + (count - 1) * CONTACT
        first = x0 + (island.width - span) // 2 // UNIT * UNIT
        island.bar = (first - LI_LICON, first + span + LI_LICON)
        for net, y in island.contacts:
            for index in range(count):
                square(cell, tech.LICON, first + CONTACT // 2 + 2 * CONTACT * index, y)
            box(cell, tech.LI, island.bar[0], y - CONTACT // 2, island.bar[1], y + CONTACT // 2)

        # gates with their pads
        pad_x = self.pad_x
        for net, y, length in island.gates:
            bottom = y - length // 2 // UNIT * UNIT
            box(cell, tech.POLY, pad_x, bottom, x1 + ENDCAP, bottom + length)
            pad_bottom = min(bottom, y - CONTACT // 2 - POLY_LICON)
            pad_top = max(bottom + length, y + CONTACT // 2 + POLY_LICON)
            reach = CONTACT // 2 + POLY_LICON_WIDE
            box(cell, tech.POLY, pad_x - reach, pad_bottom, pad_x + reach, pad_top)
            square(cell, tech.LICON, pad_x, y)
            box(cell, tech.LI, pad_x - reach, y - CONTACT // 2, pad_x + reach, y + CONTACT // 2)
        if island.gates:
            low = island.gates[0][1] - CONTACT // 2 - NPC_LICON
            high = island.gates[-1][1] + CONTACT // 2 + NPC_LICON
            box(cell, tech.NPC, pad_x - CONTACT // 2 - NPC_LICON, low, pad_x + CONTACT // 2 + NPC_LICON, high)

    def draw_rail(self, rail, y0):
        cell = self.cell
        box(cell, tech.MET1, 0, y0, self.width, y0 + RAIL)
        pin(cell, self.pins, rail.net, tech.MET1, 0, y0, self.width, y0 + RAIL)
        y = y0 + RAIL // 2
        x0, x1 = EDGE, self.width - EDGE
        box(cell, tech.TAP, x0, y - TAP // 2, x1, y + TAP // 2)
        count = (x1 - x0 - 2 * TAP_LICON - CONTACT) // (2 * CONTACT) + 1
        span = (2 * count - 1) * CONTACT
        first = x0 + (x1 - x0 - span) // 2 // UNIT * UNIT
        for index in range(count):
            square(cell, tech.LICON, first + CONTACT // 2 + 2 * CONTACT * index, y)
        box(cell, tech.LI, first - LI_LICON, y - CONTACT // 2, first + span + LI_LICON, y + CONTACT // 2)
        mcons = (span + 2 * LI_LICON - CONTACT) // MCON_PITCH + 1
        for index in range(mcons):
            square(cell, tech.MCON, first - LI_LICON + CONTACT // 2 + MCON_PITCH * index, y)

    def draw_layers(self):
        """Implants per run of one diffusion type, n-well over the p runs."""
        runs = []
        for item, y0, y1 in self.placed:
            if isinstance(item, Island):
                kind, low, high = ("n" if item.polarity == "n" else "p"), item.y0, item.y1
            elif isinstance(item, Rail):
                mid = (y0 + y1) // 2
                kind, low, high = ("ptap" if item.net == "VSS" else "ntap"), mid - TAP // 2, mid + TAP // 2
            else:
                continue
            implant = tech.NSDM if kind in ("n", "ntap") else tech.PSDM
            if runs and runs[-1][0] == implant:
                runs[-1][2] = high
            else:
                runs.append([implant, low, high])
        for index, (implant, low, high) in enumerate(runs):
            bottom = low - IMPLANT
            top = high + IMPLANT
            if index > 0:
                bottom = max(bottom, (runs[index - 1][2] + low) // 2)
            if index + 1 < len(runs):
                top = min(top, (high + runs[index + 1][1]) // 2)
            box(self.cell, implant, 0, bottom, self.width, top)

        # threshold implants, merged over neighbouring islands of one model
        islands = [item for item, _, _ in self.placed if isinstance(item, Island)]
        for suffix, layer in (("_hvt", tech.HVTP), ("_lvt", tech.LVTN)):
            group = []
            for island in islands + [None]:
                if island is not None and island.model.endswith(suffix) and (
                        not group or island.y0 - group[-1].y1 < VT_SPACE):
                    group.append(island)
                    continue
                if group:
                    right = self.diff_left + max(member.width for member in group) + VT_GATE
                    box(self.cell, layer, self.diff_left - VT_GATE, group[0].y0, right, group[-1].y1)
                group = [island] if island is not None and island.model.endswith(suffix) else []

        # one well per run of p diffusion and n taps
        wells = []
        for item, y0, y1 in self.placed:
            if isinstance(item, Island):
                kind, low, high = item.polarity, item.y0, item.y1
            elif isinstance(item, Rail):
                mid = (y0 + y1) // 2
                kind, low, high = ("n" if item.net == "VSS" else "p"), mid - TAP // 2, mid + TAP // 2
            else:
                continue
            if kind == "n":
                wells.append(None)
            elif wells and wells[-1] is not None:
                wells[-1][1] = high + WELL_PDIFF
            else:
                wells.append([low - WELL_PDIFF, high + WELL_PDIFF])
        for well in wells:
            if well is None:
                continue
            low, high = well

            # a sliver between the well and the cell edge would break the well
            # spacing against the cell that abuts, so the well runs to the edge
            if low < WELL_SPACE:
                low = 0
            if self.height - high < WELL_SPACE:
                high = self.height
            box(self.cell, tech.NWELL, 0, low, self.width, high)

    def draw_tracks(self, left, right):
        cell = self.cell
        islands = [item for item, _, _ in self.placed if isinstance(item, Island)]
        gate_y = {y for island in islands for _, y, _ in island.gates}
        bars = {y: island.bar for island in islands for _, y in island.contacts}
        inset_bands = {(item.net, (y0 + y1) // 2) for item, y0, y1 in self.placed
                       if isinstance(item, Band) and not item.shared}
        for side, points in (("left", left), ("right", right)):
            for net, ys in points.items():
                x = self.track_x[(side, net)]
                low, high = self.span[(side, net)]
                if side == "right" and self.edges.get(net) == "bottom":
                    low = self.jog_y.get(net, 0)
                if side == "right" and self.edges.get(net) == "top":
                    high = self.jog_y.get(net, self.height)
                box(cell, tech.MET2, x - TRACK // 2, low, x + TRACK // 2, high)
                for y in ys:
                    square(cell, tech.VIA1, x, y, VIA)
                    box(cell, tech.MET2, x - TRACK_PAD // 2, y - VIA // 2 - M2_VIA_WIDE,
                        x + TRACK_PAD // 2, y + VIA // 2 + M2_VIA_WIDE)
                    if side == "left" and y in gate_y:
                        self.stub(x, self.pad_x, y, -1)
                    elif side == "right" and y in bars:
                        bar = bars[y]
                        mcon = min(max(x, bar[0] + CONTACT // 2), bar[1] - CONTACT // 2)
                        self.stub(x, mcon, y, 1)
                    elif (net, y) in inset_bands and self.near_side(x):
                        self.landing(x, y)
                if side == "right" and net in self.edges:
                    if net in self.jog_y:
                        x = self.jog(net, x)
                    if self.edges[net] == "bottom":
                        pin(cell, self.pins, net, tech.MET2, x - TRACK // 2, 0, x + TRACK // 2, PIN_LENGTH)
                    else:
                        pin(cell, self.pins, net, tech.MET2, x - TRACK // 2, self.height - PIN_LENGTH,
                            x + TRACK // 2, self.height)

    def plan_jogs(self):
        """A level in the edge zone for every edge net with a target, ordered so no jog crosses another."""
        self.jog_y = {}
        for edge in ("bottom", "top"):
            nets = [net for net, side in self.edges.items() if side == edge]
            if not any(net in self.targets for net in nets):
                continue
            for net in nets:
                self.targets.setdefault(net, self.track_x[("right", net)])
            for order in itertools.permutations(nets):
                levels = {net: EDGE + TRACK // 2 + index * JOG_PITCH for index, net in enumerate(order)}
                if edge == "top":
                    levels = {net: self.height - y for net, y in levels.items()}
                if not any(self.jogs_cross(levels, net, other, edge) for net in order for other in order if net != other):
                    self.jog_y.update(levels)
                    break
            else:
                raise ValueError(f"{self.name}: no order of jogs at the {edge} edge for {nets}")

    def jogs_cross(self, levels, net, other, edge):
        x, target = self.track_x[("right", net)], self.targets[net]
        low, high = min(x, target) - TRACK - METAL_SPACE, max(x, target) + TRACK + METAL_SPACE
        nearer = (levels[other] < levels[net]) == (edge == "bottom")
        crossing = self.track_x[("right", other)] if nearer else self.targets[other]
        return low < crossing < high

    def jog(self, net, x):
        """Horizontal met2 from the track to the target x, then down (or up) to the edge."""
        y, target = self.jog_y[net], self.targets[net]
        half = TRACK // 2
        box(self.cell, tech.MET2, min(x, target) - half, y - half, max(x, target) + half, y + half)
        if self.edges[net] == "bottom":
            box(self.cell, tech.MET2, target - half, 0, target + half, y + half)
        else:
            box(self.cell, tech.MET2, target - half, y - half, target + half, self.height)
        return target

    def stub(self, track, mcon, y, outward):
        """met1 from a via1 on the track to an mcon on a gate pad or a contact bar."""
        square(self.cell, tech.MCON, mcon, y)
        x0 = min(track - VIA // 2 - M1_VIA_WIDE, mcon - CONTACT // 2 - M1_MCON_WIDE)
        x1 = max(track + VIA // 2 + M1_VIA_WIDE, mcon + CONTACT // 2 + M1_MCON_WIDE)

        # short stubs grow away from the strip's other side to meet the area rule
        if x1 - x0 < STUB_MIN:
            if outward < 0:
                x0 = x1 - STUB_MIN
            else:
                x1 = x0 + STUB_MIN
        if x0 < SIDE or x1 > self.width - SIDE:
            x0, x1 = max(x0, SIDE), min(x1, self.width - SIDE)
            self.landing(track, y)
        box(self.cell, tech.MET1, x0, y - STUB // 2, x1, y + STUB // 2)

    def near_side(self, x):
        return x - VIA // 2 - M1_VIA_WIDE < SIDE or x + VIA // 2 + M1_VIA_WIDE > self.width - SIDE

    def landing(self, x, y):
        """met1 under a via1 next to a side edge, with the wide enclosure along y instead of x."""
        half_x, half_y = VIA // 2 + M1_VIA, VIA // 2 + M1_VIA_WIDE
        box(self.cell, tech.MET1, x - half_x, y - half_y, x + half_x, y + half_y)


def write(cell, name):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    out = tech.ROOT / "build" / "gds"
    out.mkdir(parents=True, exist_ok=True)
    library.write_gds(out / f"{name}.gds")
    return out / f"{name}.gds"
