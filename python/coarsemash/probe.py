# Loop-break probes inside cell netlists

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def _blocks(text):
    """Lines of the netlist with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and lines:
            lines[-1] += " " + raw.lstrip()[1:]
        else:
            lines.append(raw)
    return lines


def cell_lines(text, cell):
    """The .subckt block of one cell, continuation lines joined."""
    lines = _blocks(text)
    start = None
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt" and tokens[1].lower() == cell.lower():
            start = index
        elif start is not None and tokens and tokens[0].lower() == ".ends":
            return lines[start:index + 1]
    raise KeyError(f"no subcircuit {cell} in the netlist")


def split_net(text, cell, net, devices=None, gates_only=False, suffix="probe"):
    """Copy of a cell whose chosen pins on a net move to a new port NET_BREAK.

    devices names the instances (without the X) whose pins move; gates_only
    moves the gate pins of every MOS on the net instead.
    """
    block = cell_lines(text, cell)
    broken = f"{net}_BREAK"
    moved = 0
    out = []
    for line in block:
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            extra = [] if net in tokens[2:] else [net]
            out.append(" ".join([tokens[0], f"{cell}_{suffix}"] + tokens[2:] + extra + [broken]))
            continue
        if keyword == ".ends" or keyword.startswith("*"):
            out.append(line)
            continue
        positional = [t for t in tokens[1:] if "=" not in t]
        model = positional[-1].lower() if positional else ""
        nodes = positional[:-1]
        name = tokens[0][1:] if tokens[0][0] in "xX" else tokens[0]
        if gates_only:
            chosen = [1] if model in MOS_MODELS and len(nodes) > 1 and nodes[1] == net else []
        elif devices is not None and name.upper() in {d.upper() for d in devices}:
            chosen = [i for i, node in enumerate(nodes) if node == net]
        else:
            chosen = []
        if chosen:
            moved += len(chosen)
            for i in chosen:
                nodes[i] = broken
            rest = [t for t in tokens[1:] if "=" in t]
            line = " ".join([tokens[0]] + nodes + [positional[-1]] + rest)
        out.append(line)
    if moved == 0:
        raise ValueError(f"no pin of {cell} on {net} matched the probe rule")
    return "\n".join(out) + "\n"


def ports(text, cell):
    return cell_lines(text, cell)[0].split()[2:]
