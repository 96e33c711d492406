"""dcc_top on IHP SG13G2: the leaves placed and strapped.

The analog row (dcc_ota, dcc_filter, dcc_pump, dcc_bias) stands over the clock row (dcc_input,
dcc_chain, outbuf), with outbuf under the pump so that clk_p and clk_n stay short. Straps run
horizontally on Metal3 and vertically on Metal4 between the leaves, never over them. vcon crosses
the channel between the rows between two vss lines, and the clocks stay at its far end. The
straps' lengths give each top net's capacitance for the deck: spice/sg13g2/dcc_top_straps.sp is
copied from build/layout/dcc_top_straps.sp, which this script writes."""
from collections import defaultdict

import kit

LEAVES = ["dcc_ota", "dcc_filter", "dcc_pump", "dcc_bias", "dcc_input", "dcc_chain", "outbuf"]
WIDTH = 0.2                                  # strap width, Metal3 and Metal4
# OpenROAD's per-layer wire capacitance for the kit (the flow's setRC.tcl), fF/um
UNIT_FF = {"Metal2": 0.169121, "Metal3": 0.182832, "Metal4": 0.166454}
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
    return metal, x + origin[name][0], y + origin[name][1]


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


def segment(net, layer, x1, y1, x2, y2):
    """One straight strap piece; its length counts toward the net's capacitance."""
    half = WIDTH / 2
    kit.rect(top, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
    length[net][layer] += abs(x2 - x1) + abs(y2 - y1)


def strap(net, start, corners, end):
    """A strap from one port to another through the given corners, horizontal on Metal3 and
    vertical on Metal4, with a via at every corner and down to each port's own metal."""
    points = [start[1:], *corners, end[1:]]
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        segment(net, "Metal3" if abs(y2 - y1) < 1e-9 else "Metal4", x1, y1, x2, y2)
    for x, y in corners:
        kit.via(top, x, y, bottom="Metal3", top="Metal4")
    for (metal, x, y), (nx, ny) in ((start, points[1]), (end, points[-2])):
        wanted = "Metal3" if abs(ny - y) < 1e-9 else "Metal4"
        if metal != wanted:
            kit.via(top, x, y, bottom=min(metal, wanted, key=kit.METALS.index), top=max(metal, wanted, key=kit.METALS.index))


def pin(net, x, y, layer="Metal3"):
    kit.label(top, layer, net, x, y)


# ibd: pump to bias
start, end = port("dcc_pump", "ibd"), port("dcc_bias", "ibd")
middle = (box("dcc_pump").right + box("dcc_bias").left) / 2
strap("ibd", start, [(middle, start[2]), (middle, end[2])], end)

# vcp and vcn: ota to filter, filter to pump; they change sides once, Metal3 over Metal4
gap_left = (box("dcc_ota").right, box("dcc_filter").left)
for net, step in (("vcp", 1.0), ("vcn", 2.0)):
    start, end = port("dcc_ota", net), min((port("dcc_filter", net, k) for k in (0, 1)), key=lambda p: p[1])
    x = gap_left[0] + step
    strap(net, start, [(x, start[2]), (x, end[2])], end)
gap_right = (box("dcc_filter").right, box("dcc_pump").left)
for net, step in (("vcn", 1.0), ("vcp", 2.0)):
    start, end = max((port("dcc_filter", net, k) for k in (0, 1)), key=lambda p: p[1]), port("dcc_pump", net)
    x = gap_right[0] + step
    strap(net, start, [(x, start[2]), (x, end[2])], end)

# vcon: ota down to the input stage, between two vss lines in the channel
low, high = clock_height, row
track = (low + high) / 2
start, end = port("dcc_ota", "vcon"), port("dcc_input", "vcon")
strap("vcon", start, [(start[1], track), (end[1], track)], end)
for y in (track - 0.8, track + 0.8):
    kit.rect(top, "Metal3", start[1] - 1.0, y - WIDTH / 2, end[1] + 1.0, y + WIDTH / 2)
    pin("vss", start[1] - 0.9, y)

# pulse, chain_p and chain_n along the clock row
start, end = port("dcc_input", "out"), port("dcc_chain", "in")
middle = (box("dcc_input").right + box("dcc_chain").left) / 2
strap("pulse", start, [(middle, start[2]), (middle, end[2])], end)
gap = (box("dcc_chain").right, box("outbuf").left)
for net, own, other, step in (("chain_n", "outn", "inn", 1.5), ("chain_p", "outp", "inp", 2.5)):
    start, end = port("dcc_chain", own), port("outbuf", other)
    strap(net, start, [(gap[0] + step, start[2]), (gap[0] + step, end[2])], end)

# clk_p and clk_n: outbuf up to the pump, crossing once in the channel
for net, own, other, height in (("clk_p", "outp", "ckp", 0.35), ("clk_n", "outn", "ckn", 0.65)):
    start, end = port("outbuf", own), port("dcc_pump", other)
    y = low + height * CHANNEL
    strap(net, start, [(start[1], y), (end[1], y)], end)
    pin(net, (start[1] + end[1]) / 2, y)

# in: from the left of the clock row
start = port("dcc_input", "in")
segment("in", "Metal2", start[1] - 3.0, start[2], start[1], start[2])
kit.label(top, "Metal2", "in", start[1] - 2.9, start[2])

# en and eq: a bus over the analog row, and down the left gap to the input stage
bus = max(box(name).top for name in ("dcc_ota", "dcc_filter", "dcc_pump", "dcc_bias")) + 1.5
drop = gap_left[0] + 3.0


def riser(net, start, y):
    """A Metal4 strap straight up from a port on a leaf's top edge to a Metal3 line at y."""
    metal, x, bottom = start
    segment(net, "Metal4", x, bottom, x, y)
    kit.via(top, x, bottom, bottom=metal, top="Metal4")
    kit.via(top, x, y, bottom="Metal3", top="Metal4")


ends = []
for name in ("dcc_ota", "dcc_filter", "dcc_pump", "dcc_bias"):
    riser("en", port(name, "en"), bus)
    ends.append(port(name, "en")[1])
segment("en", "Metal3", min(ends + [drop]), bus, max(ends), bus)
start = port("dcc_input", "en")
strap("en", start, [(start[1] - 1.0, start[2]), (start[1] - 1.0, track + 1.6), (drop, track + 1.6)], ("Metal4", drop, bus))
kit.via(top, drop, bus, bottom="Metal3", top="Metal4")
pin("en", max(ends), bus)
start = port("dcc_filter", "eq")
riser("eq", start, bus + 1.0)
segment("eq", "Metal3", start[1], bus + 1.0, start[1] + 2.0, bus + 1.0)
pin("eq", start[1] + 2.0, bus + 1.0)

# supplies: vss under the clock row, vdd over the bus; the rails of a row are bridged on
# Metal1 across its gaps, and the clock row's vdd rails meet on a line at the channel's foot
bottom, roof, feed = -1.5, bus + 2.5, clock_height + 0.6
left, right = -1.5, x + 1.0
kit.rect(top, "Metal3", left, bottom - 0.3, right, bottom + 0.3)
kit.rect(top, "Metal3", left, roof - 0.3, right, roof + 0.3)
kit.rect(top, "Metal3", left, feed - 0.3, box("outbuf").right, feed + 0.3)
pin("vss", 0.0, bottom)
pin("vdd", 0.0, roof)
for y, far in ((bottom, row + 0.42), (feed, roof)):
    kit.via(top, left + 0.5, y, bottom="Metal3", top="Metal4")
    kit.rect(top, "Metal4", left + 0.2, min(y, far), left + 0.8, max(y, far))
kit.via(top, left + 0.5, row + 0.42, bottom="Metal1", top="Metal4")
kit.rect(top, "Metal1", left + 0.2, row + 0.12, box("dcc_ota").left, row + 0.72)
for first, second in zip(("dcc_ota", "dcc_filter", "dcc_pump"), ("dcc_filter", "dcc_pump", "dcc_bias")):
    kit.rect(top, "Metal1", box(first).right - 0.1, row + 0.12, box(second).left + 0.1, row + 0.72)
for name in LEAVES:
    analog = name in ("dcc_ota", "dcc_filter", "dcc_pump", "dcc_bias")
    for net, far in (("vss", bottom), ("vdd", roof if analog else feed)):
        if analog and net == "vss":
            continue
        metal, px, py = port(name, net)
        rail_x = box(name).left + 0.6
        kit.via(top, rail_x, py, bottom="Metal1", top="Metal4")
        kit.rect(top, "Metal4", rail_x - 0.3, min(py, far), rail_x + 0.3, max(py, far))
        kit.via(top, rail_x, far, bottom="Metal3", top="Metal4")

# capacitance of each strap for the deck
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
