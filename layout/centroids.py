"""Centroids of the capacitor array's capacitors, measured from the drawn GDS.

Every MIM unit of the array (a cap_mim_m3_1 plate of the array's unit size) is
found in the flattened layout, and the net of its bottom plate (the met3 under
it) and of its top plate (the capm, reached through via3 and met4) is traced
through the drawn metal and vias, never from cell or instance names.  A unit
whose plates are one net is a dummy.  The others are grouped by the net of their
bottom plate, named by the labels on that net, and each group's centroid is
compared with the centre of the array (the centre of all units, dummies too).

    python3 layout/centroids.py [build/layout/azstage.gds]

prints one line per capacitor and `offset_max_um = D`, the largest distance of
any capacitor's centroid from the array's centre.  Exits non-zero when the
file is missing or unreadable, or holds no array.  Under signoff, the units
found on each capacitor are checked against the 2 um MIM devices that the
extracted netlist ($SIGNOFF_NETLIST) holds on the same bottom-plate net, so the
GDS measured is the circuit simulated.
"""

import os
import sys
from collections import defaultdict

import klayout.db as db

# SKY130 GDS layers: drawing, and the label purpose where labels name nets
CONDUCTORS = {"li": (67, 20), "m1": (68, 20), "m2": (69, 20), "m3": (70, 20), "m4": (71, 20), "capm": (89, 44)}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}
CUTS = {"mcon": (67, 44), "via1": (68, 44), "via2": (69, 44), "via3": (70, 44)}


class ArrayError(Exception):
    pass


def _read(path):
    if not os.path.isfile(path):
        raise ArrayError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ArrayError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ArrayError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def _netlist(layout, top):
    """Connectivity of the drawn metal; via3 joins capm to met4 where it lies on capm, else met3 to met4."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name, (layer, datatype) in list(CONDUCTORS.items()) + list(CUTS.items()):
        layers[name] = l2n.make_layer(layout.layer(layer, datatype), name)
    texts = {name: l2n.make_text_layer(layout.layer(*ld), name + "_text") for name, ld in LABELS.items()}
    top_cut = layers["via3"] & layers["capm"]
    bottom_cut = layers["via3"] - layers["capm"]
    l2n.register(top_cut, "via3_top")
    l2n.register(bottom_cut, "via3_bottom")
    for name in ("li", "m1", "m2", "m3", "m4", "capm"):
        l2n.connect(layers[name])
    for lower, cut, upper in (("li", "mcon", "m1"), ("m1", "via1", "m2"), ("m2", "via2", "m3")):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.connect(layers["m3"], bottom_cut)
    l2n.connect(bottom_cut, layers["m4"])
    l2n.connect(layers["capm"], top_cut)
    l2n.connect(top_cut, layers["m4"])
    for name, text in texts.items():
        l2n.connect(layers[name], text)
    l2n.extract_netlist()
    return l2n, layers


def _units(layout, top):
    """Every capm rectangle of the array's unit size, as (box in um)."""
    boxes = []
    capm = layout.layer(*CONDUCTORS["capm"])
    iterator = db.RecursiveShapeIterator(layout, top, capm)
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            polygon = shape.polygon.transformed(iterator.trans())
            if polygon.is_box():
                boxes.append(polygon.bbox().to_dtype(layout.dbu))
        iterator.next()
    if not boxes:
        raise ArrayError("no MIM unit in the layout")
    sizes = defaultdict(int)
    for box in boxes:
        sizes[(round(box.width(), 3), round(box.height(), 3))] += 1
    unit_size, count = max(sizes.items(), key=lambda item: item[1])
    if count < 2:
        raise ArrayError("no array of MIM units in the layout")
    return [box for box in boxes if (round(box.width(), 3), round(box.height(), 3)) == unit_size]


def _name(net):
    return net.name if net.name else net.expanded_name()


def measure(path):
    """Returns (centre, {capacitor: (units, dx, dy)}, dummies) for the layout at path."""
    layout, top = _read(path)
    units = _units(layout, top)
    l2n, layers = _netlist(layout, top)
    groups = defaultdict(list)
    dummies = 0
    for box in units:
        point = box.center()
        top_net = l2n.probe_net(layers["capm"], point)
        bottom_net = l2n.probe_net(layers["m3"], point)
        if top_net is None or bottom_net is None:
            raise ArrayError(f"unit at {point}: a plate is not drawn")
        if top_net.cluster_id == bottom_net.cluster_id:
            dummies += 1
            continue
        groups[_name(bottom_net)].append(point)
    if not groups:
        raise ArrayError("the array has no capacitor, only dummy units")
    left = min(box.left for box in units)
    right = max(box.right for box in units)
    bottom = min(box.bottom for box in units)
    upper = max(box.top for box in units)
    centre = db.DPoint((left + right) / 2, (bottom + upper) / 2)
    result = {}
    for name, points in groups.items():
        x = sum(p.x for p in points) / len(points)
        y = sum(p.y for p in points) / len(points)
        # rounded to well below a database unit, so that a common centroid reads +0.0000
        result[name] = (len(points), round(x - centre.x, 6) + 0.0, round(y - centre.y, 6) + 0.0)
    return centre, result, dummies


def netlist_units(path):
    """Count of 2 um by 2 um MIM devices on each bottom-plate net of an extracted netlist (top plate first)."""
    counts = defaultdict(int)
    with open(path) as netlist:
        for line in netlist:
            words = line.lower().split()
            if len(words) >= 4 and words[0].startswith("x") and words[3] == "sky130_fd_pr__cap_mim_m3_1":
                size = {key: value for key, _, value in (w.partition("=") for w in words[4:])}
                if float(size.get("w", 0)) == 2 and float(size.get("l", 0)) == 2 and words[1] != words[2]:
                    # a net inside the array's subcircuit keeps its instance prefix in the flat netlist
                    counts[words[2].removeprefix("xarray_")] += 1
    return dict(counts)


def main(argv):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    path = argv[1] if len(argv) > 1 else os.path.join(root, "build", "layout", "azstage.gds")
    try:
        centre, groups, dummies = measure(path)
    except ArrayError as error:
        print(f"centroids: {error}", file=sys.stderr)
        return 1
    print(f"array centre {centre.x:.3f} {centre.y:.3f} um, {sum(n for n, _, _ in groups.values())} units "
          f"in {len(groups)} capacitors and {dummies} dummies")
    worst = 0.0
    for name in sorted(groups):
        count, dx, dy = groups[name]
        distance = (dx * dx + dy * dy) ** 0.5
        worst = max(worst, distance)
        print(f"{name}: {count} units, centroid at {dx:+.4f} {dy:+.4f} um from the centre, {distance:.4f} um")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        drawn = {name: count for name, (count, _, _) in groups.items()}
        extracted = netlist_units(netlist)
        if drawn != extracted:
            print(f"centroids: the GDS holds {drawn}, the extracted netlist {extracted}", file=sys.stderr)
            return 1
        print(f"the extracted netlist holds the same units on the same nets")
    print(f"units = {sum(n for n, _, _ in groups.values())}")
    print(f"offset_max_um = {worst:.4f}")
    # read back by scripts/cpu_report.py
    times = os.times()
    print(f"command cpu: {times.user + times.system + times.children_user + times.children_system:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
