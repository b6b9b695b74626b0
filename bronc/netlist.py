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


# Kit devices with no MOS channel, so none of them is held to a MOS rating
PASSIVES = ("rppd", "rsil", "rhigh", "cap_cmim", "rparasitic", "cparasitic")


def included_files(path):
    """Files that a deck or header pulls in by .include, in order. Model libraries by .lib are left out."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no deck {path}")
    files = []
    for line in _logical_lines(path.read_text()):
        fields = line.split(None, 1)
        if fields[0].lower() == ".include":
            if len(fields) < 2:
                raise ValueError(f"{path}: .include names no file")
            files.append(Path(fields[1].strip().strip("\"'")))
    return files


def _positional(fields):
    """Nodes and the model or subcircuit name of an instance line, before its parameters."""
    names = []
    for field in fields[1:]:
        if "=" in field or field.lower() == "params:":
            break
        names.append(field)
    return names


def subcircuits(paths):
    """Ports and element lines of every subcircuit in the files, by lower-case name."""
    found = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise FileNotFoundError(f"no netlist {path}")
        current = None
        for line in _logical_lines(path.read_text()):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                names = _positional(fields)
                if not names:
                    raise ValueError(f"{path}: a .subckt line without a name")
                current = names[0].lower()
                if current in found:
                    raise ValueError(f"{path}: subcircuit {current} is defined twice")
                found[current] = ([port.lower() for port in names[1:]], [])
            elif keyword.startswith(".ends"):
                current = None
            elif current is not None and not keyword.startswith("."):
                found[current][1].append(fields)
    return found


def flat_devices(paths, instance, models, passives=PASSIVES):
    """Every instance of the given models under one instance line of a deck, flattened.

    Each entry is (name, model, nodes), with the names that ngspice gives them (xlna.xcore.x29,
    xlna.xcore.d1). Ground is "0". An instance of anything that is neither a subcircuit of the
    files, one of the models nor a known passive fails, so that no device is left out unseen.
    """
    library = subcircuits(paths)
    models = {model.lower() for model in models}
    passives = {passive.lower() for passive in passives}
    devices = []

    def node_name(node, prefix, ports):
        node = node.lower()
        if node in ("0", "gnd"):
            return "0"
        if node in ports:
            return ports[node]
        return f"{prefix}{node}" if prefix else node

    def walk(fields, prefix, ports, depth):
        if depth > 20:
            raise ValueError("subcircuits nest more than 20 deep")
        names = _positional(fields)
        if len(names) < 2:
            raise ValueError(f"instance line {' '.join(fields)!r} has no nodes")
        model = names[-1].lower()
        nodes = [node_name(node, prefix, ports) for node in names[:-1]]
        name = f"{prefix}{fields[0].lower()}"
        if model in models:
            devices.append((name, model, tuple(nodes)))
        elif model in library:
            inner_ports, body = library[model]
            if len(inner_ports) != len(nodes):
                raise ValueError(f"{name} gives {len(nodes)} nodes to {model}, which has {len(inner_ports)} ports")
            mapping = dict(zip(inner_ports, nodes))
            for element in body:
                kind = element[0][0].lower()
                if kind == "x":
                    walk(element, f"{name}.", mapping, depth + 1)
                elif kind in "mn":
                    raise ValueError(f"{model} holds a bare device {element[0]}, which cannot be classed")
        elif model not in passives:
            raise ValueError(f"{name} is an instance of {model}, which is no subcircuit, rated device or known passive")

    fields = instance.split()
    if not fields or fields[0][0].lower() != "x":
        raise ValueError(f"not an instance line: {instance!r}")
    walk(fields, "", {}, 0)
    if not devices:
        raise ValueError(f"no {sorted(models)} under {fields[0]}")
    return devices
