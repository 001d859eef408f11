"""Write device sizes into a hand-written block netlist."""

import re
from pathlib import Path

# Diffusion extension beside the gate, one contact row (um)
DIFFUSION_LENGTH = 0.29

SIZE_KEYS = ("W", "L", "nf", "ad", "as", "pd", "ps")


class NetlistError(RuntimeError):
    pass


def junction(width, fingers=1):
    """Drain and source area and perimeter for a device of total width W."""
    finger_width = width / fingers
    area = finger_width * DIFFUSION_LENGTH * fingers
    perimeter = 2 * (finger_width + DIFFUSION_LENGTH) * fingers
    return area, perimeter


def format_number(value):
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return text or "0"


def size_fields(width, length, fingers=1):
    area, perimeter = junction(width, fingers)
    return {
        "W": format_number(width),
        "L": format_number(length),
        "nf": str(fingers),
        "ad": format_number(area),
        "as": format_number(area),
        "pd": format_number(perimeter),
        "ps": format_number(perimeter),
    }


def rewrite_line(line, fields):
    body, dollar, comment = line.partition(" $ ")
    for key, value in fields.items():
        pattern = re.compile(rf"(\s){re.escape(key)}=\S+", re.IGNORECASE)
        if not pattern.search(body):
            raise NetlistError(f"device line has no {key}=: {line.strip()}")
        body = pattern.sub(lambda match: f"{match.group(1)}{key}={value}", body, count=1)
    return body + dollar + comment


def set_sizes(path, sizes):
    """Rewrite W, L, nf and the junction sizes of each named device.

    sizes maps a device, as SUBCKT/NAME (decoder_inv/XN) or a bare NAME, to
    (W, L) or (W, L, nf). Every key must match exactly one device line.
    """
    path = Path(path)
    original = path.read_text()
    lines = original.splitlines(keepends=True)
    found = {name: 0 for name in sizes}
    subckt = ""
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            subckt = words[1]
        elif words[0].lower() == ".ends":
            subckt = ""
        key = f"{subckt}/{words[0]}"
        if key not in sizes:
            key = words[0]
        if key not in sizes:
            continue
        size = sizes[key]
        width, length = size[0], size[1]
        fingers = size[2] if len(size) > 2 else 1
        if width <= 0 or length <= 0:
            raise NetlistError(f"{key}: non-positive size {size}")
        newline = "\n" if line.endswith("\n") else ""
        lines[index] = rewrite_line(line.rstrip("\n"), size_fields(width, length, fingers)) + newline
        found[key] += 1

    wrong = {name: count for name, count in found.items() if count != 1}
    if wrong:
        raise NetlistError(f"{path}: devices not found exactly once: {wrong}")
    text = "".join(lines)
    if text != original:
        path.write_text(text)
    return text
