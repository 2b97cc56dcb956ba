"""Lane netlist pieces for block decks."""

import re
from dataclasses import dataclass


@dataclass(frozen=True)
class Element:
    name: str
    nets: tuple
    line: str


def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any element")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def subckt_body(text, name):
    """Ports and element lines of one subcircuit."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if ports is not None:
                raise ValueError(f"subcircuit {name} is defined twice")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            inside = True
            continue
        if inside and head == ".ends":
            inside = False
            continue
        if inside:
            body.append(line)
    if ports is None:
        raise ValueError(f"no subcircuit {name}")
    return ports, body


def element_nets(line):
    """Nets of an element line: X lists nets up to the subcircuit name, R and C two."""
    words = [word for word in line.split() if "=" not in word]
    kind = words[0][0].lower()
    if kind == "x":
        return tuple(word.lower() for word in words[1:-1]), words[-1].lower()
    if kind in "rclvi":
        return tuple(word.lower() for word in words[1:3]), None
    raise ValueError(f"unexpected element in the lane: {line}")


def lane_elements(text, name="rx_lane"):
    """Ports and elements of the lane, keyed by instance name."""
    ports, body = subckt_body(text, name)
    elements = {}
    for line in body:
        if line.startswith("."):
            raise ValueError(f"unexpected control line in {name}: {line}")
        nets, _ = element_nets(line)
        elements[line.split()[0].lower()] = Element(line.split()[0].lower(), nets, line)
    return ports, elements


def pick(elements, names, passive=True):
    """The named instances, and every R or C whose nets all lie on them (the wire loads)."""
    missing = [name for name in names if name not in elements]
    if missing:
        raise ValueError(f"the lane has no instance {missing}")
    chosen = [elements[name] for name in names]
    nets = {net for element in chosen for net in element.nets}
    if passive:
        for element in elements.values():
            if element.name[0] in "rc" and element.name not in names and set(element.nets) <= nets:
                chosen.append(element)
    return chosen


def subckt_names(text):
    return {m.group(1).lower() for m in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}
