#!/usr/bin/env python3
# Schematic of the test mirror

import sys

# Instance, device, place, pin nets and first-cut size; gangmargin size writes the sizes
DEVICES = [
    ("M1", "nmos", 0, 0, {"d": "NR", "g": "NR", "s": "VSS", "b": "VSS"}, "l=5u w=30u ng=6"),
    ("M2", "nmos", 240, 0, {"d": "NO", "g": "NR", "s": "VSS", "b": "VSS"}, "l=5u w=30u ng=6"),
    ("MC1", "nmos", 0, -200, {"d": "IREF", "g": "IREF", "s": "NR", "b": "VSS"}, "l=5u w=30u ng=6"),
    ("MC2", "nmos", 240, -200, {"d": "OUT", "g": "IREF", "s": "NO", "b": "VSS"}, "l=5u w=30u ng=6"),
    ("MP", "pmos", 240, -400, {"d": "OUT", "g": "OUT", "s": "VDD", "b": "VDD"}, "l=2u w=20u ng=4"),
]

# Pin offsets and label rotation of the kit's symbols
PINS = {
    "nmos": {"d": (20, -30, 2), "g": (-20, 0, 0), "s": (20, 30, 2), "b": (20, 0, 2)},
    "pmos": {"d": (20, 30, 2), "g": (-20, 0, 0), "s": (20, -30, 2), "b": (20, 0, 2)},
}


def schematic():
    lines = ["v {xschem version=3.4.4 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {cascode_mirror: written by tests/cases/cascode_mirror/schematic.py. W, L and ng come from "
             "the sizes that gangmargin size writes.} -400 -700 0 0 0.4 0.4 {}"]

    # Place the ports
    for index, port in enumerate(["VDD", "VSS", "IREF", "OUT"]):
        lines.append("C {devices/iopin.sym} -400 %d 0 0 {name=p_%s lab=%s}" % (-600 + 40 * index, port, port))

    # Place each device with a label on every pin
    label = 0
    for name, kind, x, y, nets, size in DEVICES:
        lines.append("C {sg13g2_pr/sg13_hv_%s.sym} %d %d 0 0 {name=%s %s m=1 model=sg13_hv_%s spiceprefix=X}"
                     % (kind, x, y, name, size, kind))
        for pin in ("d", "g", "s", "b"):
            dx, dy, rotation = PINS[kind][pin]
            label += 1
            lines.append("C {devices/lab_pin.sym} %d %d %d 0 {name=l%d sig_type=std_logic lab=%s}"
                         % (x + dx, y + dy, rotation, label, nets[pin]))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(schematic())
