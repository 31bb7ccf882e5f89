#!/usr/bin/env python3
"""Floorplan of the drawn leaves and the route capacitors that it gives the top level.

Each leaf's size and port positions are read from its GDS in build/layout. The
leaves are placed at the origins below, and every net between leaves gets the
half perimeter of its pins' bounding box as its route length. The capacitors
go into circuits/autonul.spice between the ROUTE ESTIMATES markers, and the
table into doc/floorplan.rst.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "circuits/autonul.spice"
DOC = ROOT / "doc/floorplan.rst"
LAYOUTS = ROOT / "build/layout"

# metal2 or metal3 of 0.3 um over field: 17.5 aF/um2 and 2 x 37.8 aF/um of fringe
# on metal2, 12.4 and 2 x 41.0 on metal3 (Magic's sky130A tech file), rounded up
# for vias and jogs
FF_PER_UM = 0.09

# instance: (x, y) of the lower left corner in um, and whether the leaf is
# mirrored top to bottom (MX) so that its lower edge faces up
PLACES = {
    "xfb": (15.0, 191.0, ""),
    "xsw": (15.0, 170.0, "MX"),
    "xamp": (50.0, 151.0, ""),
    "xgm": (80.0, 8.0, ""),
    "xdrv": (20.0, 0.0, ""),
    "xlad": (9.0, 8.0, ""),
    "xcol": (0.0, 100.0, ""),
    "xmir": (0.0, 131.0, ""),
    "xcmp": (165.0, 160.0, ""),
    "xbclk": (205.0, 130.0, ""),
    "xbrst": (225.0, 130.0, ""),
}

# The calibration logic is the routed block of the flow, 60 x 60 um, with its
# pins taken at the middle of its left side.
LOGIC = {"origin": (205.0, 151.0), "size": (60.0, 60.0), "pin": (205.0, 181.0)}
LOGIC_NETS = {"CMP", "RSTBUF", "CLKBUF", "DONE", "STROBE", "AZ", "CAL"} | {f"TRIM{bit}" for bit in range(12)}
SUPPLIES = {"VDD", "VSS"}

BEGIN = "* ROUTE ESTIMATES"
END = "* END OF ROUTE ESTIMATES"


class FloorplanError(Exception):
    """A leaf, a port label or the top level cannot be read."""


def subckt_ports(path, name):
    text = Path(path).read_text()
    found = re.search(rf"^\.subckt\s+{name}\s+((?:.*\n\+.*)*.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise FloorplanError(f"{path} has no subcircuit {name}")
    return found.group(1).replace("\n+", " ").split()


def instances(text):
    """Instance name, cell and connected nets of each leaf in the top level."""
    body = re.search(r"^\.subckt autonul .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise FloorplanError("circuits/autonul.spice has no subcircuit autonul")
    joined = re.sub(r"\n\+", " ", body.group(0))
    found = []
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            found.append((words[0].lower(), words[-1], words[1:-1]))
    return found


def read_leaf(gds):
    """Size and port label positions of a leaf, relative to its lower left corner."""
    import klayout.db as db

    if not gds.is_file():
        raise FloorplanError(f"{gds} is missing; run make layout first")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    labels = {}
    for layer in layout.layer_indexes():
        for shape in top.shapes(layer).each():
            if shape.is_text():
                text = shape.text
                labels.setdefault(text.string.upper(), (text.x * layout.dbu - box.left,
                                                         text.y * layout.dbu - box.bottom))
    return (box.width(), box.height()), labels


def place(point, origin, size, orientation):
    x, y = point
    if orientation == "MX":
        y = size[1] - y
    return origin[0] + x, origin[1] + y


def half_perimeter(points):
    xs = [x for x, _ in points]
    ys = [y for _, y in points]
    return (max(xs) - min(xs)) + (max(ys) - min(ys))


def check_overlaps(top_text, leaves):
    """Fail where two placed leaves, or a leaf and the logic, overlap."""
    boxes = [("logic", *LOGIC["origin"], *LOGIC["size"])]
    for name, cell, _ in instances(top_text):
        x, y, _ = PLACES[name]
        boxes.append((name, x, y, *leaves[cell][0]))
    for index, (name, x, y, width, height) in enumerate(boxes):
        for other, ox, oy, owidth, oheight in boxes[index + 1:]:
            if x < ox + owidth and ox < x + width and y < oy + oheight and oy < y + height:
                raise FloorplanError(f"{name} overlaps {other}")


def routes(top_text, leaves):
    """Each net between leaves with its pins in macro coordinates."""
    pins = {}
    for name, cell, nets in instances(top_text):
        if name not in PLACES:
            raise FloorplanError(f"instance {name} has no place in the floorplan")
        size, labels = leaves[cell]
        ports = subckt_ports(ROOT / "circuits" / f"{cell}.spice", cell)
        if len(ports) != len(nets):
            raise FloorplanError(f"{name} connects {len(nets)} nets to {len(ports)} ports of {cell}")
        x, y, orientation = PLACES[name]
        for port, net in zip(ports, nets):
            if net.upper() in SUPPLIES:
                continue
            if port.upper() not in labels:
                raise FloorplanError(f"{cell} has no label for its port {port}")
            pins.setdefault(net.upper(), []).append((name, place(labels[port.upper()], (x, y), size, orientation)))
    for net in LOGIC_NETS:
        if net in pins:
            pins[net].append(("logic", LOGIC["pin"]))
    return {net: found for net, found in pins.items() if len(found) > 1}


def natural(net):
    stem, digits = re.match(r"(.*?)(\d*)$", net).groups()
    return stem, int(digits) if digits else -1


def capacitor_lines(nets):
    lines = [BEGIN,
             "* Written by doc/floorplan.py from the floorplan of the drawn leaves: the half",
             f"* perimeter of each net's pins at {FF_PER_UM} fF/um.",
             ]
    for net in sorted(nets, key=natural):
        length = half_perimeter([point for _, point in nets[net]])
        lines.append(f"Cr{net} {net} VSS {length * FF_PER_UM:.2f}f")
    lines.append(END)
    return lines


def with_capacitors(top_text, lines):
    pattern = re.compile(rf"^{re.escape(BEGIN)}$.*?^{re.escape(END)}$\n", re.MULTILINE | re.DOTALL)
    block = "\n".join(lines) + "\n"
    if pattern.search(top_text):
        return pattern.sub(lambda _: block, top_text)
    if "\n.ends autonul" not in top_text:
        raise FloorplanError("circuits/autonul.spice has no '.ends autonul' line")
    return top_text.replace("\n.ends autonul", "\n" + block + "\n.ends autonul", 1)


def document(leaves, nets):
    out = ["Floorplan",
           "=========",
           "",
           ".. Written by doc/floorplan.py from build/layout; do not edit by hand.",
           "",
           "The top level is not drawn yet. Its route capacitors come from this floorplan",
           "of the drawn leaves, each at its place below with its port labels where its",
           "layout script puts them, and the calibration logic as the flow's 60 x 60 um",
           "block with its pins at the middle of its left side. Each net between leaves",
           "takes the half perimeter of its pins' bounding box as its length, and",
           f"{FF_PER_UM} fF/um, a 0.3 um route on metal2 or metal3 over field with a",
           "margin for vias. Supplies are left out.",
           "",
           "Leaves",
           "------",
           "",
           ".. list-table::",
           "   :header-rows: 1",
           "",
           "   * - Instance",
           "     - Leaf",
           "     - Size (um)",
           "     - Lower left (um)",
           "     - Orientation",
           ]
    cells = {name: cell for name, cell, _ in instances(TOP.read_text())}
    for name, (x, y, orientation) in PLACES.items():
        (width, height), _ = leaves[cells[name]]
        out += [f"   * - {name}", f"     - {cells[name]}", f"     - {width:.1f} x {height:.1f}",
                f"     - {x:.1f}, {y:.1f}", f"     - {orientation or 'as drawn'}"]
    out += ["", "Routes", "------", "", ".. list-table::", "   :header-rows: 1", "",
            "   * - Net", "     - Pins", "     - Length (um)", "     - Capacitance (fF)"]
    for net in sorted(nets, key=natural):
        length = half_perimeter([point for _, point in nets[net]])
        owners = ", ".join(sorted({name for name, _ in nets[net]}))
        out += [f"   * - {net}", f"     - {owners}", f"     - {length:.1f}", f"     - {length * FF_PER_UM:.2f}"]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true",
                        help="fail if circuits/autonul.spice differs from the floorplan")
    args = parser.parse_args()
    try:
        top_text = TOP.read_text()
        cells = {cell for _, cell, _ in instances(top_text) if not cell.startswith("sar")}
        leaves = {cell: read_leaf(LAYOUTS / f"{cell}.gds") for cell in cells}
        nets = routes(top_text, leaves)
        check_overlaps(top_text, leaves)
        updated = with_capacitors(top_text, capacitor_lines(nets))
    except FloorplanError as error:
        sys.exit(f"floorplan: {error}")
    if args.check:
        if updated != top_text:
            sys.exit("floorplan: the route capacitors of circuits/autonul.spice differ from the floorplan; "
                     "run doc/floorplan.py")
        return
    TOP.write_text(updated)
    DOC.write_text(document(leaves, nets))


if __name__ == "__main__":
    main()
