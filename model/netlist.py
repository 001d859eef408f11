"""Loads of the column's nets, built from the netlist that signoff simulates."""

import re

RAILS = {"vdd": "VDD", "vss": "VSS", "vvss": "VSS", "0": "VSS", "gnd": "VSS"}
DEVICE = re.compile(r"sky130_fd_pr__([np])fet_\w+", re.IGNORECASE)


class NetlistError(RuntimeError):
    pass


def logical_lines(text):
    """Lines with + continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s\$\s.*$", "", line).rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{name in lower case: (ports, element lines)}. The first definition wins, as in ngspice."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = (words[1].lower(), words[2:], [])
        elif keyword == ".ends":
            if current is not None and current[0] not in found:
                found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
    return found


def flatten(text, name):
    """The elements of one subcircuit with every project subcircuit under it expanded.

    Each element is (kind, nodes, model, parameters); kind is "m" for a kit MOSFET and "c"
    for a capacitor. Inner nets get their instance path joined by underscores, as in an
    extracted netlist, and ports keep the names of the top subcircuit.
    """
    known = subcircuits(text)
    if name.lower() not in known:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    elements = []

    def expand(cell, mapping, prefix):
        ports, lines = known[cell]
        for line in lines:
            words = line.split()
            first = words[0][0].lower()
            plain = [word for word in words[1:] if "=" not in word]
            parameters = [word for word in words[1:] if "=" in word]

            def net(node):
                if node.lower() in mapping:
                    return mapping[node.lower()]
                return f"{prefix}{node}" if prefix else node

            if first == "x":
                model = plain[-1]
                nodes = [net(node) for node in plain[:-1]]
                if model.lower() in known:
                    inner_ports = known[model.lower()][0]
                    if len(inner_ports) != len(nodes):
                        raise NetlistError(f"{words[0]} gives {len(nodes)} nodes to {model} of {len(inner_ports)} ports")
                    inner = {port.lower(): node for port, node in zip(inner_ports, nodes)}
                    expand(model.lower(), inner, f"{prefix}{words[0].lower()}_")
                elif DEVICE.fullmatch(model) and len(nodes) == 4:
                    elements.append(("m", nodes, model, parameters))
                else:
                    raise NetlistError(f"{words[0]} instantiates {model}, which is neither a subcircuit nor a MOSFET")
            elif first == "c":
                elements.append(("c", [net(plain[0]), net(plain[1])], "", plain[2:3]))

    top_ports = known[name.lower()][0]
    expand(name.lower(), {port.lower(): port for port in top_ports}, "")
    return elements


def load(elements, net, name):
    """A subcircuit NAME (NET VDD VSS) that loads NET as the cell does.

    Every MOSFET with a terminal on the net and every capacitor on it is copied. Other
    terminals go to a rail: the cell's rails as they are (VVSS to VSS), a gate elsewhere to
    the level that holds the device off, and an inner net to the device's own source rail.
    """
    target = net.lower()
    lines = [f".subckt {name} {net} VDD VSS"]
    count = 0
    for kind, nodes, model, parameters in elements:
        if target not in (node.lower() for node in nodes):
            continue
        count += 1
        if kind == "m":
            own_rail = "VDD" if DEVICE.fullmatch(model).group(1).lower() == "p" else "VSS"
            off_level = own_rail
            drain, gate, source, body = nodes

            def tie(node, inner):
                if node.lower() == target:
                    return net
                return RAILS.get(node.lower(), inner)

            mapped = [tie(drain, own_rail), tie(gate, off_level), tie(source, own_rail), tie(body, own_rail)]
            lines.append(f"X{count} {' '.join(mapped)} {model} {' '.join(parameters)}")
        else:
            other = nodes[1] if nodes[0].lower() == target else nodes[0]
            if other.lower() == target:
                continue
            rail = "VDD" if RAILS.get(other.lower()) == "VDD" else "VSS"
            lines.append(f"C{count} {net} {rail} {parameters[0]}")
    if count == 0:
        raise NetlistError(f"nothing in the cell is on {net}")
    lines.append(f".ends {name}")
    return "\n".join(lines)


def is_flat(text, name):
    """Whether the subcircuit holds only devices and parasitics, as an extraction does."""
    known = subcircuits(text)
    if name.lower() not in known:
        raise NetlistError(f"no subcircuit {name} in the netlist")
    for line in known[name.lower()][1]:
        words = line.split()
        if words[0][0].lower() == "x":
            model = [word for word in words[1:] if "=" not in word][-1]
            if model.lower() in known:
                return False
    return True
