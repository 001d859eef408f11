"""Write device sizes into a hand-written block netlist."""

import re
from pathlib import Path

# Diffusion extension beside the gate, one contact row (um)
DIFFUSION_LENGTH = 0.29

SIZE_KEYS = ("W", "L", "nf", "ad", "as", "pd", "ps")
MODEL_PREFIX = "sky130_fd_pr__"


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


def rewrite_model(body, model):
    """Puts a kit MOSFET model in place of the one on an instance line (X D G S B MODEL ...)."""
    words = body.split(" ")
    if len(words) < 6 or not words[5].startswith(MODEL_PREFIX):
        raise NetlistError(f"device line has no kit model in its sixth field: {body.strip()}")
    if not model.startswith(MODEL_PREFIX):
        model = MODEL_PREFIX + model
    words[5] = model
    return " ".join(words)


def rewrite_line(line, fields, model=None, reason=None):
    body, dollar, comment = line.partition(" $ ")
    for key, value in fields.items():
        pattern = re.compile(rf"(\s){re.escape(key)}=\S+", re.IGNORECASE)
        if not pattern.search(body):
            raise NetlistError(f"device line has no {key}=: {line.strip()}")
        body = pattern.sub(lambda match: f"{match.group(1)}{key}={value}", body, count=1)
    if model is not None:
        body = rewrite_model(body, model)
    if reason is not None:
        dollar, comment = " $ ", reason
    return body + dollar + comment


def set_sizes(path, sizes, models=None, reasons=None):
    """Rewrite W, L, nf and the junction sizes of each named device.

    sizes maps a device, as SUBCKT/NAME (decoder_inv/XN) or a bare NAME, to
    (W, L) or (W, L, nf). Every key must match exactly one device line.
    models and reasons, keyed the same way, replace the device's model and
    its comment.
    """
    models = models or {}
    reasons = reasons or {}
    unknown = (set(models) | set(reasons)) - set(sizes)
    if unknown:
        raise NetlistError(f"{path}: models or reasons for devices without a size: {sorted(unknown)}")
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
        lines[index] = rewrite_line(line.rstrip("\n"), size_fields(width, length, fingers),
                                    models.get(key), reasons.get(key)) + newline
        found[key] += 1

    wrong = {name: count for name, count in found.items() if count != 1}
    if wrong:
        raise NetlistError(f"{path}: devices not found exactly once: {wrong}")
    text = "".join(lines)
    if text != original:
        path.write_text(text)
    return text
