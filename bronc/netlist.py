"""Device look-ups in a SPICE netlist, schematic or extracted."""

from pathlib import Path


def _logical_lines(text):
    """Lines with their '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def devices_on_gate(path, subckt, model, gate):
    """Instance names in subckt of the four-terminal model whose gate is the given net.

    An extracted netlist splits a fingered transistor into one device a finger, so the
    noise of one schematic device is the sum over these instances.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no netlist {path}")

    names = []
    inside = found = False
    for line in _logical_lines(path.read_text()):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == subckt.lower():
            inside = found = True
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("x") and len(fields) >= 6:
            if fields[5].lower() == model.lower() and fields[2].lower() == gate.lower():
                names.append(fields[0])
    if not found:
        raise ValueError(f"{path} has no subcircuit {subckt}")
    if not names:
        raise ValueError(f"no {model} in {subckt} has its gate on {gate}")
    return names
