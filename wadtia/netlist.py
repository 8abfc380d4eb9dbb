"""Instances of one subcircuit in a SPICE netlist, such as the cells.spice of a signoff run."""


class NetlistError(ValueError):
    pass


def read(path):
    """Text of a run's netlist; a file that cannot be read is an error."""
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the run's netlist ({error.strerror})") from error


def subckt(text, cell):
    """Ports of subcircuit cell and its instances as (name, nets, model), in lower case.

    A subcircuit instance's model is its last word without "="; a primitive's is its letter, with its
    first two nodes as nets. Continuation lines are joined and comments dropped.
    """
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation line opens the netlist: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports, instances = None, []
    for line in lines:
        tokens = line.lower().split()
        if ports is None:
            if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
                ports = [token for token in tokens[2:] if "=" not in token]
            continue
        if tokens[0] == ".ends":
            return ports, instances
        if tokens[0] == ".subckt":
            raise NetlistError(f"{cell} holds a nested subcircuit, {tokens[1:2]}")
        if tokens[0].startswith("."):
            continue
        if tokens[0][0] == "x":
            words = [token for token in tokens[1:] if "=" not in token]
            instances.append((tokens[0], words[:-1], words[-1] if words else ""))
        else:
            instances.append((tokens[0], tokens[1:3], tokens[0][0]))
    raise NetlistError(f"no subcircuit {cell} that ends" if ports is not None else f"no subcircuit {cell}")
