# Resistor-unit rule for rppd arrays

import collections
import os
import subprocess
import sys

# Find the shared GDS reading beside this rule
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from cellfile import ERROR_STATUS, FAIL_STATUS, PASS_STATUS, CheckError, first_line, load_cell, run_check

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
POLYRES = (128, 0)

CONDUCTORS = {
    "Activ": ACTIV,
    "Cont": CONT,
    "Metal1": METAL1,
    "Via1": VIA1,
    "Metal2": METAL2,
    "Via2": VIA2,
    "Metal3": METAL3,
    "Via3": VIA3,
    "Metal4": METAL4,
}
JOINS = [
    ("heads", "Cont"),
    ("Activ", "Cont"),
    ("Cont", "Metal1"),
    ("Metal1", "Via1"),
    ("Via1", "Metal2"),
    ("Metal2", "Via2"),
    ("Via2", "Metal3"),
    ("Metal3", "Via3"),
    ("Via3", "Metal4"),
]
TEXT_LAYERS = {
    "Metal1": (8, 25),
    "Metal2": (10, 25),
    "Metal3": (30, 25),
    "Metal4": (50, 25),
}

LIBRARY = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                       "gangmargin", "lib")
LISTED_UNITS = 10

# Sizes and topology through the tool's own dict reader
READER = r"""
if {[catch {
    namespace eval ::gangmargin {
        source [file join $::env(RES_UNITS_LIBRARY) dictfile.tcl]
        source [file join $::env(RES_UNITS_LIBRARY) topology.tcl]
        set sizesPath $::env(RES_UNITS_SIZES)
        set topologyPath $::env(RES_UNITS_TOPOLOGY)

        # Find the array's ports and its ground
        set topology [needDict [readDictFile $topologyPath] $topologyPath]
        set devices [needDict $topology $topologyPath devices]
        needDict $topology $topologyPath arrays resistor
        set cell [need $topology $topologyPath arrays resistor cell]
        checkNet $topologyPath arrays.resistor.cell $cell
        set ports [needDict $topology $topologyPath arrays resistor ports]
        dict for {port net} $ports {
            checkNet $topologyPath arrays.resistor.ports $port
            checkNet $topologyPath arrays.resistor.ports.$port $net
        }
        set groundNet [keyOf [needDict $topology $topologyPath ports] ground]
        if {$groundNet eq ""} {
            error "$topologyPath: key 'ports' has no ground port"
        }
        set groundPort [keyOf $ports $groundNet]
        if {$groundPort eq ""} {
            error "$topologyPath: key 'arrays.resistor.ports' has no port for the ground $groundNet"
        }

        # Map each resistor's ends onto ports
        set resistors {}
        foreach name [dict keys $devices] {
            needDict $topology $topologyPath devices $name
            if {[need $topology $topologyPath devices $name role] ne "resistor"} {
                continue
            }
            checkNet $topologyPath devices $name
            set model [need $topology $topologyPath devices $name model]
            if {$model ne "rppd"} {
                error "$topologyPath: key 'devices.$name.model' holds '$model', where the rule checks rppd units only"
            }
            set ends [need $topology $topologyPath devices $name ends]
            if {![string is list $ends] || [llength $ends] != 2} {
                error "$topologyPath: key 'devices.$name.ends' holds '$ends', which is not a list of two nets"
            }
            set endPorts {}
            foreach end $ends {
                set port [keyOf $ports $end]
                if {$port eq ""} {
                    error "$topologyPath: key 'arrays.resistor.ports' has no port for net $end of $name"
                }
                lappend endPorts $port
            }
            dict set resistors $name $endPorts
        }
        if {![dict size $resistors]} {
            error "$topologyPath: key 'devices' holds no resistor"
        }

        # Read the unit in whole nanometres
        set sizes [needDict [readDictFile $sizesPath] $sizesPath]
        set array [needDict $sizes $sizesPath $cell]
        foreach dimension {w l} {
            set value [need $sizes $sizesPath $cell unit $dimension]
            set metres [decimal $value]
            if {$metres eq "" || round($metres * 1e9) < 1} {
                error "$sizesPath: key '$cell.unit.$dimension' must be a length in metres of 1e-9 or more, not '$value'"
            }
            puts "unit $dimension [expr {round($metres * 1e9)}]"
        }
        puts "ground $groundPort"

        # Match the resistors of both files
        foreach name [dict keys $array] {
            if {$name ne "unit" && ![dict exists $resistors $name]} {
                error "$sizesPath: key '$cell.$name' names a resistor that $topologyPath does not have"
            }
        }
        dict for {name endPorts} $resistors {
            if {![dict exists $array $name]} {
                error "$sizesPath: missing key '$cell.$name' for resistor $name of $topologyPath"
            }
            needDict $sizes $sizesPath $cell $name
            puts "resistor $name [needCount $sizes $sizesPath $cell $name units] $endPorts"
        }
    }
} message]} {
    puts "error $message"
    exit 2
}
exit 0
"""


class Unit:
    def __init__(self, width, length, probes, centers, where):
        self.width = width
        self.length = length
        self.probes = probes
        self.centers = centers
        self.where = where
        self.nodes = []


class Chain:
    def __init__(self, start, units, stop):
        self.start = start
        self.units = units
        self.stop = stop


def report(message):
    print(f"res_units: {message}", flush=True)


def microns(nanometres):
    return f"{nanometres / 1000:.3f}"


def point_text(point):
    return f"({point.x:.3f}, {point.y:.3f})"


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def read_expected(sizes_path, topology_path):
    environment = dict(os.environ, RES_UNITS_LIBRARY=LIBRARY,
                       RES_UNITS_SIZES=sizes_path,
                       RES_UNITS_TOPOLOGY=topology_path)
    try:
        result = subprocess.run(["tclsh"], input=READER, capture_output=True,
                                text=True, env=environment)
    except FileNotFoundError:
        raise CheckError(f"cannot read {sizes_path} and {topology_path}: "
                         "tclsh is not on the PATH")
    except OSError as error:
        raise CheckError(f"cannot read {sizes_path} and {topology_path}: "
                         f"tclsh stopped ({first_line(error)})")

    lines = result.stdout.splitlines()
    for line in lines:
        if line.startswith("error "):
            raise CheckError(line[len("error "):])
    if result.returncode != 0 or result.stderr.strip():
        raise CheckError(f"cannot read {sizes_path} and {topology_path}: tclsh "
                         f"exited with status {result.returncode} "
                         f"({first_line(result.stderr)})")

    # Parse the reader's plain lines
    unit = {}
    ground = None
    resistors = {}
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[0] == "unit" and words[1] in ("w", "l") \
                and words[2].isdigit():
            unit[words[1]] = int(words[2])
        elif len(words) == 2 and words[0] == "ground":
            ground = words[1]
        elif len(words) == 5 and words[0] == "resistor" and words[2].isdigit():
            resistors[words[1]] = (int(words[2]), words[3], words[4])
        else:
            raise CheckError(f"cannot parse the line '{line}' read from "
                             f"{sizes_path} and {topology_path}")
    if set(unit) != {"w", "l"} or ground is None or not resistors:
        raise CheckError(f"reading {sizes_path} and {topology_path} gave no "
                         "unit size, ground or resistor")

    # Refuse resistors that no chain could tell apart
    pairs = {}
    for name, (_, first, second) in resistors.items():
        if first == second:
            raise CheckError(f"{topology_path}: resistor {name} has both ends "
                             f"on port {first}")
        pair = frozenset((first, second))
        if pair in pairs:
            raise CheckError(f"{topology_path}: resistors {pairs[pair]} and "
                             f"{name} both run between ports {first} and "
                             f"{second}, so their chains cannot be told apart")
        pairs[pair] = name
    return unit["w"], unit["l"], ground, resistors


def flat_region(db, layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def extract_nets(db, layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*number), name)
              for name, number in CONDUCTORS.items()}

    # Take GatPoly off the bodies, as the kit's poly_con does
    gatpoly = l2n.make_layer(layout.layer(*GATPOLY), "GatPoly")
    polyres = l2n.make_layer(layout.layer(*POLYRES), "PolyRes")
    layers["heads"] = gatpoly - polyres
    l2n.register(layers["heads"], "heads")

    # Join the stack and extract
    for region in layers.values():
        l2n.connect(region)
    for lower, upper in JOINS:
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()
    return l2n, layers


def end_strips(db, box):
    return [
        ("bottom", db.Box(box.left, box.bottom - 1, box.right, box.bottom)),
        ("top", db.Box(box.left, box.top, box.right, box.top + 1)),
        ("left", db.Box(box.left - 1, box.bottom, box.left, box.top)),
        ("right", db.Box(box.right, box.bottom, box.right + 1, box.top)),
    ]


def find_units(db, layout, cell, problems):
    dbu = layout.dbu
    bodies = (flat_region(db, layout, cell, POLYRES)
              & flat_region(db, layout, cell, PSD)
              & flat_region(db, layout, cell, SALBLOCK)
              - flat_region(db, layout, cell, NSD)).merged()
    heads = (flat_region(db, layout, cell, GATPOLY)
             - flat_region(db, layout, cell, POLYRES)).merged()
    contacted = (flat_region(db, layout, cell, CONT)
                 & flat_region(db, layout, cell, METAL1))

    units = []
    for body in bodies.each():
        where = point_text(body.bbox().to_dtype(dbu).center())
        if not body.is_box():
            problems.append(f"rppd body at {where} um is not one rectangle")
            continue
        box = body.bbox()

        # Find the head at each end
        ends = {}
        for side, strip in end_strips(db, box):
            touching = heads.overlapping(db.Region(strip))
            if not touching.is_empty():
                ends[side] = (touching, strip)
        sides = sorted(ends)
        if sides not in (["bottom", "top"], ["left", "right"]) or any(
                touching.count() != 1 for touching, _ in ends.values()):
            found = " and ".join(sides) if sides else "no"
            problems.append(f"rppd unit at {where} um has GatPoly heads at "
                            f"{found} ends, where it needs one head at each "
                            "of two opposite ends")
            continue

        # Check the contacts and probe each head half a dbu off the body
        probes = []
        centers = []
        for side in sides:
            touching, strip = ends[side]
            if touching.overlapping(contacted).is_empty():
                problems.append(f"rppd unit at {where} um: its GatPoly head at "
                                f"the {side} end has no Cont under Metal1")
            inside = next(iter((touching & db.Region(strip)).each()))
            probes.append(inside.bbox().to_dtype(dbu).center())
            centers.append(touching.bbox().to_dtype(dbu).center())

        extent = box.height() if sides == ["bottom", "top"] else box.width()
        across = box.width() if sides == ["bottom", "top"] else box.height()
        units.append(Unit(round(across * dbu * 1000),
                          round(extent * dbu * 1000), probes, centers, where))
    return units


def find_labels(db, layout, cell, l2n, layers):
    labels = collections.defaultdict(set)
    for metal, text_layer in TEXT_LAYERS.items():
        shapes = cell.shapes(layout.layer(*text_layer))
        for shape in shapes.each(db.Shapes.STexts):
            name = shape.text_string
            net = l2n.probe_net(layers[metal], shape.text_pos)
            if net is None:
                report(f"label {name} at {point_text(shape.text_dpos)} um "
                       f"lies on no {metal}, left out")
                continue
            labels[net.cluster_id].add(name)
    return labels


def walk(adjacency, terminal, unit_index, end, units):
    chain = [unit_index]
    node = units[unit_index].nodes[1 - end]
    arrived = (unit_index, 1 - end)
    while not terminal(node):
        entries = adjacency[node]
        unit_index, end = entries[0] if entries[1] == arrived else entries[1]
        chain.append(unit_index)
        node = units[unit_index].nodes[1 - end]
        arrived = (unit_index, 1 - end)
    return chain, node


def decompose(units, kept, labelled):
    adjacency = collections.defaultdict(list)
    for index in kept:
        for end, node in enumerate(units[index].nodes):
            adjacency[node].append((index, end))

    def terminal(node):
        return node in labelled or len(adjacency[node]) != 2

    # Walk from every labelled net, junction and loose end
    chains = []
    walked = set()
    for node in list(adjacency):
        if not terminal(node):
            continue
        for unit_index, end in adjacency[node]:
            if unit_index in walked:
                continue
            members, stop = walk(adjacency, terminal, unit_index, end, units)
            walked.update(members)
            chains.append(Chain(node, members, stop))

    # Gather units on closed loops of unlabelled nets
    loops = []
    for index in kept:
        if index in walked:
            continue
        start = units[index].nodes[0]
        members, _ = walk(adjacency, lambda node: node == start, index, 0,
                          units)
        walked.update(members)
        loops.append(members)
    return adjacency, chains, loops


def junction_problems(adjacency, chains, labelled, resistors, places):
    junctions = {node for node, entries in adjacency.items()
                 if node not in labelled and len(entries) > 2}
    problems = []
    reported = set()
    for junction in sorted(junctions, key=str):
        if junction in reported:
            continue

        # Follow chains through neighbouring junctions to the ports
        group = {junction}
        pending = [junction]
        reached = []
        while pending:
            node = pending.pop()
            for chain in chains:
                for here, there in ((chain.start, chain.stop),
                                    (chain.stop, chain.start)):
                    if here != node:
                        continue
                    if there in labelled:
                        reached.append(there)
                    elif there in junctions and there not in group:
                        group.add(there)
                        pending.append(there)
        reported |= group

        ports = set(reached)
        named = [name for name, (_, first, second) in resistors.items()
                 if first in ports and second in ports]
        meeting = (f"the units of {' and '.join(named)} meet" if named
                   else "units meet")
        degree = len(adjacency[junction])
        problems.append(f"unlabelled net at {places[junction]} um touches "
                        f"{degree} units, where {meeting} (chains run to "
                        f"{', '.join(sorted(reached)) or 'no port'})")
    return problems


def size_text(units, indices):
    sizes = collections.Counter((units[index].width, units[index].length)
                                for index in indices)
    if len(sizes) == 1:
        (width, length), count = next(iter(sizes.items()))
        return (f"{plural(count, 'unit')} of {microns(width)} x "
                f"{microns(length)} um")
    parts = [f"{count} of {microns(width)} x {microns(length)} um"
             for (width, length), count in sizes.most_common()]
    return f"{plural(len(indices), 'unit')}, {' and '.join(parts)}"


def name_heads(units, l2n, layers, labels):
    """Give each head its net, named by the port label where it has one."""
    places = {}
    port_nets = collections.defaultdict(set)
    for unit in units:
        for probe, center in zip(unit.probes, unit.centers):
            net = l2n.probe_net(layers["heads"], probe)
            if net is None:
                raise CheckError(f"no net under the GatPoly head at "
                                 f"{point_text(probe)} um")
            names = labels.get(net.cluster_id)
            node = min(names) if names else net.cluster_id
            if names:
                port_nets[node].add(net.cluster_id)
            unit.nodes.append(node)
            places.setdefault(node, point_text(center))
    for port, nets in sorted(port_nets.items()):
        if len(nets) > 1:
            report(f"label {port} names {len(nets)} nets that do not join "
                   "inside the cell; the rule takes them as one")
    return places


def sort_chains(units, chains, adjacency, labelled, places, ground,
                problems):
    """Count the dummies, and file every chain between two ports by its ends."""
    dummies = 0
    between = collections.defaultdict(list)
    for chain in chains:
        loose = [node for node in (chain.start, chain.stop)
                 if node not in labelled and len(adjacency[node]) == 1]
        if len(loose) == 2:
            problems.append(f"{plural(len(chain.units), 'unit')} from "
                            f"{units[chain.units[0]].where} um float, "
                            "joined to no other unit and no port")
        elif loose:
            other = chain.stop if loose[0] == chain.start else chain.start
            origin = (other if other in labelled
                      else f"the net at {places[other]} um")
            problems.append(f"{plural(len(chain.units), 'unit')} from "
                            f"{origin} end floating at {places[loose[0]]} "
                            "um, on a head that joins nothing else")
        elif chain.start in labelled and chain.stop in labelled:
            if chain.start == ground and chain.stop == ground:
                dummies += len(chain.units)
            else:
                between[frozenset((chain.start, chain.stop))].append(chain)
    return dummies, between


def compare_resistor(name, count, first, second, width, length, units, found,
                     problems):
    """Compare one resistor's chain with its sizes, returning its unit count."""
    title = f"{name} {first} to {second}"
    if not found:
        report(f"{title}: no chain, expected {count} of "
               f"{microns(width)} x {microns(length)} um")
        problems.append(f"{title}: no chain of units between the ports")
        return 0
    if len(found) > 1:
        counts = ", ".join(str(len(chain.units)) for chain in found)
        problems.append(f"{title}: {len(found)} chains in parallel "
                        f"between the ports ({counts} units)")
        return 0
    chain = found[0]
    members = chain.units if chain.start == first else chain.units[::-1]
    report(f"{title}: {size_text(units, members)}, expected {count} of "
           f"{microns(width)} x {microns(length)} um")

    # Name the count and every unit that differs
    if len(members) != count:
        difference = len(members) - count
        problems.append(f"{title}: {plural(len(members), 'unit')}, "
                        f"expected {count} "
                        f"({plural(abs(difference), 'unit')} "
                        f"{'extra' if difference > 0 else 'short'})")
    odd = []
    for position, index in enumerate(members, 1):
        unit = units[index]
        wrong = []
        if unit.width != width:
            wrong.append(f"width {microns(unit.width)} um, expected "
                         f"{microns(width)} um")
        if unit.length != length:
            wrong.append(f"length {microns(unit.length)} um, expected "
                         f"{microns(length)} um")
        if wrong:
            odd.append(f"{title}: unit {position} of {len(members)} "
                       f"at {unit.where} um has {' and '.join(wrong)}")
    problems += odd[:LISTED_UNITS]
    if len(odd) > LISTED_UNITS:
        problems.append(f"{title}: {len(odd) - LISTED_UNITS} more units "
                        "of another size")
    return len(members)


def check(db, path, cell_name, sizes_path, topology_path):
    report(f"reading {sizes_path} and {topology_path}")
    width, length, ground, resistors = read_expected(sizes_path, topology_path)
    report(f"expecting {len(resistors)} resistors of {microns(width)} x "
           f"{microns(length)} um units, dummies on {ground}")

    report(f"reading {path}")
    layout, cell = load_cell(db, path, cell_name)
    cell.flatten(True)
    report(f"checking cell {cell_name} (flattened, dbu {layout.dbu} um)")

    # Collect the rppd units
    problems = []
    units = find_units(db, layout, cell, problems)
    if not units and not problems:
        return FAIL_STATUS, (
            f"cell {cell_name} has no rppd unit (PolyRes and pSD and "
            "SalBlock, not nSD), so there is no resistor to check")
    report(f"found {len(units)} rppd units")

    # Extract the nets and read the labels
    l2n, layers = extract_nets(db, layout, cell)
    labels = find_labels(db, layout, cell, l2n, layers)
    for names in labels.values():
        if len(names) > 1:
            problems.append(f"labels {' and '.join(sorted(names))} lie on "
                            "one net, shorting those ports")
    places = name_heads(units, l2n, layers, labels)
    labelled = {min(names) for names in labels.values()}

    # Check the port labels
    ports = {ground}
    for _, first, second in resistors.values():
        ports |= {first, second}
    for port in sorted(ports - labelled):
        problems.append(f"port {port} has no label on a metal net of the "
                        "units")

    # Set aside units with both heads on one net
    kept = []
    for index, unit in enumerate(units):
        node = unit.nodes[0]
        if node == unit.nodes[1] and node != ground:
            named = f" {node}" if node in labelled else ""
            problems.append(f"rppd unit at {unit.where} um has both heads on "
                            f"one net{named}")
        else:
            kept.append(index)

    # Split the graph into chains
    adjacency, chains, loops = decompose(units, kept, labelled)
    for members in loops:
        problems.append(f"{plural(len(members), 'unit')} from "
                        f"{units[members[0]].where} um close a loop with no "
                        "labelled net")
    problems += junction_problems(adjacency, chains, labelled, resistors,
                                  places)
    dummies, between = sort_chains(units, chains, adjacency, labelled, places,
                                   ground, problems)
    report(f"{plural(dummies, 'dummy unit')} with both heads on {ground}")

    # Compare each resistor with the sizes
    checked = 0
    for name, (count, first, second) in resistors.items():
        found = between.get(frozenset((first, second)), [])
        checked += compare_resistor(name, count, first, second, width, length,
                                    units, found, problems)

    # Refuse chains that no resistor names
    named = {frozenset((first, second))
             for _, first, second in resistors.values()}
    for pair, found in sorted(between.items(), key=lambda item: sorted(item[0])):
        if pair not in named:
            ends = " and ".join(sorted(pair))
            for chain in found:
                problems.append(f"{plural(len(chain.units), 'unit')} from "
                                f"{units[chain.units[0]].where} um run "
                                f"between {ends}, which no resistor names")

    if problems:
        for problem in problems:
            report(f"problem: {problem}")
        more = (f" ({plural(len(problems) - 1, 'more problem')} above)"
                if len(problems) > 1 else "")
        return FAIL_STATUS, f"cell {cell_name}: {problems[0]}{more}"
    return PASS_STATUS, (
        f"cell {cell_name}: {len(resistors)} resistors of {checked} units "
        f"match the sizes, {plural(dummies, 'dummy unit')} on {ground}")


def main(arguments):
    if len(arguments) != 4:
        report("FAIL usage: res_units.py GDS CELL SIZES TOPOLOGY")
        return ERROR_STATUS
    path, cell_name, sizes_path, topology_path = arguments
    return run_check(report, path, cell_name, check, sizes_path, topology_path)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
