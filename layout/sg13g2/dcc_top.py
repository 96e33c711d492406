"""dcc_top on IHP SG13G2: the leaves placed and strapped.

The analog row (dcc_ota, dcc_filter, dcc_pump, dcc_bias) stands over the clock row (dcc_input,
dcc_chain, outbuf), with outbuf under the pump so that clk_p and clk_n stay short. Straps run
between the leaves, never over them, and each leaves its port on the port's own metal before its
first via. vcon crosses the channel between the rows between two vss lines, and the clocks stay at
its far end. The straps' lengths give each top net's capacitance for the deck:
spice/sg13g2/dcc_top_straps.sp is copied from build/layout/dcc_top_straps.sp, which this script
writes."""
from collections import defaultdict

import kit

LEAVES = ["dcc_ota", "dcc_filter", "dcc_pump", "dcc_bias", "dcc_input", "dcc_chain", "outbuf"]
WIDTH = 0.2                                  # strap width on every metal
ENDCAP = 0.05                                # metal past a via at a wire's end (Vn.c1, Mn.c1)
CUT = 0.19
PIECE = 0.72                                 # a 0.2 um piece of this length meets the minimum area
VIA = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3"}
# OpenROAD's per-layer wire capacitance for the kit (the flow's setRC.tcl), fF/um. The flow's
# Metal1 entry is a placeholder, so Metal1 takes the flow's signal wire value.
UNIT_FF = {"Metal1": 0.173072, "Metal2": 0.169121, "Metal3": 0.182832, "Metal4": 0.166454}
STRAPPED = ["ibd", "vcp", "vcn", "vcon", "pulse", "chain_p", "chain_n", "clk_p", "clk_n", "in", "en", "eq"]


def read_leaf(name):
    """A leaf's GDS: its layout, bounding box and {port: [(layer, x, y)]} from its labels."""
    layout = kit.db.Layout()
    layout.read(str(kit.ROOT / f"build/layout/{name}.gds"))
    cell = layout.top_cell()
    ports = defaultdict(list)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                metal = next(key for key, value in kit.LABEL.items() if value[0] == info.layer)
                ports[shape.text.string].append((metal, shape.text.x * layout.dbu, shape.text.y * layout.dbu))
    return layout, cell.dbbox(), ports


layout, top = kit.new("dcc_top")
leaf = {name: read_leaf(name) for name in LEAVES}
origin = {}


def place(name, left, bottom):
    """Put a leaf's bounding box with its lower left corner at (left, bottom)."""
    source, box, _ = leaf[name]
    copy = layout.create_cell(name)
    copy.copy_tree(source.top_cell())
    origin[name] = (left - box.left, bottom - box.bottom)
    top.insert(kit.db.DCellInstArray(copy.cell_index(), kit.db.DTrans(kit.db.DVector(*origin[name]))))


def port(name, net, which=0):
    metal, x, y = leaf[name][2][net][which]
    return metal, round(x + origin[name][0], 3), round(y + origin[name][1], 3)


def box(name):
    return leaf[name][1].moved(kit.db.DVector(*origin[name]))


# place the rows
GAP = 4.0
CHANNEL = 5.0
clock_height = max(leaf[name][1].height() for name in ("dcc_input", "dcc_chain", "outbuf"))
row = clock_height + CHANNEL
x = 0.0
for name in ("dcc_ota", "dcc_filter", "dcc_pump", "dcc_bias"):
    place(name, x, row)
    x += leaf[name][1].width() + GAP
clocks = (port("dcc_pump", "ckp")[1] + port("dcc_pump", "ckn")[1]) / 2
place("outbuf", clocks - leaf["outbuf"][1].width() / 2, 0.0)
place("dcc_chain", box("outbuf").left - GAP - leaf["dcc_chain"][1].width(), 0.0)
place("dcc_input", box("dcc_chain").left - GAP - leaf["dcc_input"][1].width(), 0.0)

length = defaultdict(lambda: defaultdict(float))


def wire(net, layer, *points):
    """A 0.2 um wire through points on one metal. Its two ends reach ENDCAP past the end points,
    so that a via there has its endcap; its length counts toward the net's capacitance."""
    points = [point[-2:] for point in points]
    for index, ((x1, y1), (x2, y2)) in enumerate(zip(points, points[1:])):
        first = WIDTH / 2 + (ENDCAP if index == 0 else 0)
        last = WIDTH / 2 + (ENDCAP if index == len(points) - 2 else 0)
        if abs(y2 - y1) < 1e-9:
            low, high = (first, last) if x2 >= x1 else (last, first)
            kit.rect(top, layer, min(x1, x2) - low, y1 - WIDTH / 2, max(x1, x2) + high, y1 + WIDTH / 2)
        else:
            low, high = (first, last) if y2 >= y1 else (last, first)
            kit.rect(top, layer, x1 - WIDTH / 2, min(y1, y2) - low, x1 + WIDTH / 2, max(y1, y2) + high)
        length[net][layer] += abs(x2 - x1) + abs(y2 - y1)


def cuts(x, y, lower, upper, vertical=True):
    """Via cuts from one metal up to another at (x, y); a metal between them gets a 0.2 um piece
    along the wire, long enough for its minimum area."""
    metals = kit.METALS[kit.METALS.index(lower):kit.METALS.index(upper) + 1]
    for metal in metals[:-1]:
        kit.rect(top, VIA[metal], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    along, across = PIECE / 2, WIDTH / 2
    for metal in metals[1:-1]:
        if vertical:
            kit.rect(top, metal, x - across, y - along, x + across, y + along)
        else:
            kit.rect(top, metal, x - along, y - across, x + along, y + across)


def strap(net, *points):
    """Horizontal legs on Metal3 and vertical ones on Metal4, with a cut at every corner."""
    layers = ["Metal3" if abs(y2 - y1) < 1e-9 else "Metal4" for (x1, y1), (x2, y2) in zip(points, points[1:])]
    for (start, end), layer in zip(zip(points, points[1:]), layers):
        wire(net, layer, start, end)
    for (x, y), before, after in zip(points[1:-1], layers, layers[1:]):
        if before != after:
            cuts(x, y, "Metal3", "Metal4")


def pin(net, x, y, layer="Metal3"):
    kit.label(top, layer, net, x, y)


# join ibd from the pump to the bias on Metal2
start, end = port("dcc_pump", "ibd"), port("dcc_bias", "ibd")
middle = (box("dcc_pump").right + box("dcc_bias").left) / 2
wire("ibd", "Metal2", start, (middle, start[2]), (middle, end[2]), end)

# strap vcp and vcn from the ota to the filter, where they change sides once, and on to the pump
for net, step in (("vcp", 1.0), ("vcn", 2.0)):
    start, end = port("dcc_ota", net), min((port("dcc_filter", net, k) for k in (0, 1)), key=lambda p: p[1])
    x = box("dcc_ota").right + step
    strap(net, start[1:], (x, start[2]), (x, end[2]), end[1:])
for net, step in (("vcn", 1.0), ("vcp", 2.0)):
    start, end = max((port("dcc_filter", net, k) for k in (0, 1)), key=lambda p: p[1]), port("dcc_pump", net)
    x = box("dcc_filter").right + step
    strap(net, start[1:], (x, start[2]), (x, end[2]), end[1:])

# bring vcon down from the ota to the input stage between two vss lines
track = (clock_height + row) / 2
start, end = port("dcc_ota", "vcon"), port("dcc_input", "vcon")
landing = box("dcc_input").top + 0.5
wire("vcon", "Metal2", start, (start[1], track))
cuts(start[1], track, "Metal2", "Metal3")
strap("vcon", (start[1], track), (end[1], track), (end[1], landing))
wire("vcon", "Metal3", (end[1], landing), end)
cuts(end[1], landing, "Metal3", "Metal4")

# tie the vss lines to the analog row's vss bar on Metal2
tie = start[1] - 0.9
for y in (track - 0.8, track + 0.8):
    wire("vss", "Metal3", (tie, y), (end[1] + 1.0, y))
    cuts(tie, y, "Metal2", "Metal3")
wire("vss", "Metal2", (tie, track - 0.8), (tie, row - 0.4))
cuts(tie, row - 0.4, "Metal1", "Metal2")

# join the clock row on Metal2, into outbuf's Metal3 ports
start, end = port("dcc_input", "out"), port("dcc_chain", "in")
middle = (box("dcc_input").right + box("dcc_chain").left) / 2
wire("pulse", "Metal2", start, (middle, start[2]), (middle, end[2]), end)
for net, own, other, step in (("chain_n", "outn", "inn", 1.0), ("chain_p", "outp", "inp", 2.0)):
    start, end = port("dcc_chain", own), port("outbuf", other)
    x = box("dcc_chain").right + step
    wire(net, "Metal2", start, (x, start[2]), (x, end[2]))
    cuts(x, end[2], "Metal2", "Metal3")
    wire(net, "Metal3", (x, end[2]), end)

# take clk_p and clk_n up to the pump, equal in length, crossing once
low, high = box("outbuf").top + 0.6, box("dcc_pump").bottom - 0.6
for net, own, other, y in (("clk_p", "outp", "ckp", track - 0.5), ("clk_n", "outn", "ckn", track + 0.5)):
    start, end = port("outbuf", own), port("dcc_pump", other)
    wire(net, "Metal2", start, (start[1], low))
    cuts(start[1], low, "Metal2", "Metal4")
    strap(net, (start[1], low), (start[1], y), (end[1], y), (end[1], high))
    cuts(end[1], high, "Metal2", "Metal4")
    wire(net, "Metal2", (end[1], high), end)
    pin(net, (start[1] + end[1]) / 2, y)

# bring in out of the input stage's left edge
start = port("dcc_input", "in")
wire("in", "Metal2", start, (box("dcc_input").left - 1.0, start[2]))
kit.label(top, "Metal2", "in", box("dcc_input").left - 1.0, start[2])

# gather en on a Metal3 bus over the analog row, then take it down the left gap to the input
# stage's Metal1 port
bus = max(box(name).top for name in ("dcc_ota", "dcc_filter", "dcc_pump", "dcc_bias")) + 1.5
drop = box("dcc_ota").right + 3.0
ends = [drop]
for name in ("dcc_ota", "dcc_filter", "dcc_pump", "dcc_bias"):
    metal, x, y = port(name, "en")
    if metal == "Metal3":
        wire("en", metal, (x, y), (x, bus - ENDCAP))
    else:
        wire("en", metal, (x, y), (x, bus))
        cuts(x, bus, metal, "Metal3")
    ends.append(x)
wire("en", "Metal3", (min(ends), bus), (max(ends), bus))
pin("en", max(ends), bus)
start = port("dcc_input", "en")
corner = (box("dcc_input").left - 2.0, start[2])
wire("en", "Metal1", start, corner)
kit.via(top, *corner, bottom="Metal1", top="Metal4")
strap("en", corner, (corner[0], row - 0.9), (drop, row - 0.9), (drop, bus))
cuts(drop, bus, "Metal3", "Metal4")

# lift eq past the bus to its pin
metal, x, y = port("dcc_filter", "eq")
lift = box("dcc_filter").top + 0.6
wire("eq", metal, (x, y), (x, lift))
strap("eq", (x, lift), (x, bus + 1.0), (x - 2.0, bus + 1.0))
cuts(x, lift, "Metal3", "Metal4")
pin("eq", x - 2.0, bus + 1.0)


def bar(name, net, far, left=None, right=None):
    """Metal1 from a leaf's rail, from its label outwards, to far past the leaf's edge."""
    y = port(name, net)[2]
    edges = box(name)
    kit.rect(top, "Metal1", edges.left if left is None else left, y, edges.right if right is None else right, far)


# lay vss bars under both rows, joined on Metal1 right of outbuf
bottom = -0.7
for name in ("dcc_input", "dcc_chain", "outbuf"):
    bar(name, "vss", bottom)
join = box("outbuf").right + 0.8
kit.rect(top, "Metal1", box("dcc_input").left, bottom, join + 0.8, bottom + 0.6)
kit.rect(top, "Metal1", join, bottom, join + 0.8, row - 0.1)
for name in ("dcc_ota", "dcc_filter", "dcc_pump", "dcc_bias"):
    bar(name, "vss", row - 0.7)
kit.rect(top, "Metal1", box("dcc_ota").left, row - 0.7, box("dcc_bias").right, row - 0.1)
pin("vss", box("dcc_input").left + 0.5, bottom + 0.3, "Metal1")

# lay vdd bars over the clock row and each analog leaf, join the analog ones by Metal1 columns
# in the gaps, and lift the clock row's bar to the pump's on Metal2
feed = clock_height + 0.2
for name in ("dcc_input", "dcc_chain", "outbuf"):
    bar(name, "vdd", feed + 1.0)
kit.rect(top, "Metal1", box("dcc_input").left, feed, box("outbuf").right, feed + 1.0)
columns = [box("dcc_ota").right + 0.25, box("dcc_pump").left - 0.95, box("dcc_pump").right + 0.35]
for name, left, right in (("dcc_ota", None, columns[0] + 0.6), ("dcc_filter", columns[0], columns[1] + 0.6),
                          ("dcc_pump", columns[1], columns[2] + 0.6), ("dcc_bias", columns[2], None)):
    bar(name, "vdd", box(name).top + 0.6, left, right)
for column, first, second in zip(columns, ("dcc_ota", "dcc_pump", "dcc_pump"), ("dcc_filter", "dcc_filter", "dcc_bias")):
    kit.rect(top, "Metal1", column, port(first, "vdd")[2], column + 0.6, box(second).top + 0.6)
riser = columns[1] + 0.3
kit.rect(top, "Metal2", riser - 0.3, feed, riser + 0.3, port("dcc_pump", "vdd")[2] + 1.0)
for y in (feed + 0.25, feed + 0.7, port("dcc_pump", "vdd")[2] + 0.25, port("dcc_pump", "vdd")[2] + 0.7):
    cuts(riser, y, "Metal1", "Metal2")
pin("vdd", box("dcc_filter").left + 0.5, box("dcc_filter").top + 0.3, "Metal1")

# write each strap's capacitance for the deck
whole = top.dbbox()
lines = ["* dcc_top's straps, written by layout/sg13g2/dcc_top.py from its drawn GDS; do not edit",
         f"* area {whole.width() * whole.height():.2f} um2, {whole.width():.2f} x {whole.height():.2f} um"]
for net in STRAPPED:
    pieces = length[net]
    farads = 2 * sum(UNIT_FF[layer] * value for layer, value in pieces.items()) * 1e-15
    drawn = ", ".join(f"{value:.2f} um of {layer}" for layer, value in sorted(pieces.items()))
    lines.append(f".param strap_{net}={farads:.4g} ; {drawn}")
(kit.ROOT / "build/layout/dcc_top_straps.sp").write_text("\n".join(lines) + "\n")
print("\n".join(lines))
print(kit.write(layout, top))
