# Netlist reading for the layout generators


class GeneratorError(Exception):
    pass


def subcircuit_lines(path, cell):
    """Ports of one subcircuit and its device lines, each with its line number."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise GeneratorError("%s: cannot read netlist (%s)" % (path, error.strerror))

    ports = None
    inside = False
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2 or words[1] != cell:
                raise GeneratorError("%s:%d: expected '.subckt %s', found '%s'" % (path, number, cell, line))
            ports = words[2:]
            inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if keyword == ".end":
            continue
        if not inside:
            raise GeneratorError("%s:%d: line outside .subckt %s: '%s'" % (path, number, cell, line))
        lines.append((number, line))

    if ports is None:
        raise GeneratorError("%s: no '.subckt %s' line" % (path, cell))
    if inside:
        raise GeneratorError("%s: '.subckt %s' has no '.ends'" % (path, cell))
    return ports, lines
