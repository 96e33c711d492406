"""dcc_filter on IHP SG13G2.

Cmiller covers the left 41 um and every device sits under it: the rhigh divider on the left,
the NMOS row on the vss rail, the PMOS row under the vdd rail. C1n and C1p stack in the right
column. vcp and vcn run on Metal3 across the leaf to both side edges, eq and en leave on Metal3
at the top edge. All coordinates in um."""
import kit

layout, top = kit.new("dcc_filter")
W = 51.2
H = 41.2
PITCH = 0.51                                # l = 0.13 um finger pitch


def mos(kind, x, y, finger, fingers):
    """Place a transistor and return its source/drain column centres."""
    kit.device(top, kind, x, y, w=f"{finger * fingers:g}u", l="0.13u", ng=fingers)
    return [round(x + 0.15 + PITCH * k, 3) for k in range(fingers + 1)]


def gates(x, fingers):
    return [round(x + 0.405 + PITCH * k, 3) for k in range(fingers)]


def poly_contact(x, y):
    kit.rect(top, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    kit.rect(top, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def hline(layer, x1, x2, y, width=0.2):
    """A wire whose ends run half its width past the given points, within the leaf."""
    half = width / 2
    kit.rect(top, layer, max(min(x1, x2) - half, 0), y - half, min(max(x1, x2) + half, W), y + half)


def vline(layer, x, y1, y2, width=0.2):
    half = width / 2
    kit.rect(top, layer, x - half, max(min(y1, y2) - half, 0), x + half, min(max(y1, y2) + half, H))


def strap_via(x, y):
    """Via1 without the square pads, for a column under a Metal2 strap."""
    kit.device(top, "via_stack", x, y, b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)


# Rails and taps
kit.rect(top, "Metal1", 0, 0, W, 0.9)
kit.rect(top, "Metal1", 0, H - 0.9, W, H)
for k in range(13):
    kit.device(top, "ptap1", 1.0 + 4 * k, 0.06)
    kit.device(top, "ntap1", 1.0 + 4 * k, H - 1.02)
kit.rect(top, "NWell", 0, H - 1.3, W, H)
# The NWell reaches past the ntap at x = 37 so that the nBuLay the rules derive from it
# covers the tap's own (NBL.a, NBL.b).
kit.rect(top, "NWell", 23.4, 34.9, 39.1, H)

# MIM capacitors
kit.device(top, "cmim", 0.6, 0.6, w="40u", l="40u")             # Cmiller: miller over vcn
kit.device(top, "cmim", 42.4, 0.6, w="8.2u", l="8.2u")          # C1n
kit.device(top, "cmim", 42.4, 12.5, w="8.2u", l="8.2u")         # C1p

# Join the C1 bottom plates and tie them to vss
kit.rect(top, "Metal5", 49.5, 9.4, W, 11.9)
kit.via(top, 50.5, 0.45, top="Metal5")

# Bring each top plate out to its own Metal5 island
# The straps keep 1.64 um of TopMetal1 space from the other plates, so the two islands sit at
# different heights.
for x, y, strap in ((44.0, 10.5, (43.18, 8.0, 44.82, 11.13)),       # vcn from C1n
                    (48.0, 10.8, (47.18, 10.17, 48.82, 13.2)),      # vcp from C1p
                    (42.25, 23.2, (40.0, 22.38, 42.9, 24.02))):     # miller from Cmiller
    kit.rect(top, "Metal5", x - 0.45, y - 0.45, x + 0.45, y + 0.45)
    kit.rect(top, "TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    kit.rect(top, "TopMetal1", *strap)
kit.via(top, 44.0, 10.5, bottom="Metal3", top="Metal5")
kit.via(top, 48.0, 10.8, bottom="Metal3", top="Metal5")
kit.via(top, 42.25, 23.2, bottom="Metal4", top="Metal5")

# Run vcp and vcn to both side edges
VCN = 9.75
VCP = 11.5
hline("Metal3", 0, W, VCN, 0.3)
hline("Metal3", 0, W, VCP, 0.3)
vline("Metal3", 44.0, VCN, 10.5)
vline("Metal3", 48.0, 10.8, VCP)
kit.via(top, 35.0, VCN, bottom="Metal3", top="Metal5")
for x in (0.15, W - 0.15):
    kit.label(top, "Metal3", "vcn", x, VCN)
    kit.label(top, "Metal3", "vcp", x, VCP)

# Split each 100 um rhigh into four 25 um segments to fit under Cmiller
BAR_Y = 7.0
bars = [1.0 + 0.9 * k for k in range(24)]
for x in bars:
    kit.device(top, "rhigh", x, BAR_Y, w="0.5u", l="25u", b=0)
# The bars sit 0.9 apart, so their implant and block layers are merged into one fill.
for layer in ("pSD", "nSD", "EXTBlock"):
    kit.rect(top, layer, bars[0] - 0.18, BAR_Y - 0.61, bars[-1] + 0.68, BAR_Y + 25.61)
for k in range(23):
    y = BAR_Y - 0.41 if k % 2 == 0 else BAR_Y + 25.15
    kit.rect(top, "Metal1", bars[k] + 0.02, y, bars[k + 1] + 0.48, y + 0.26)

# Tie the divider's ends to the rails
kit.rect(top, "Metal1", bars[0] + 0.1, BAR_Y + 25.15, bars[0] + 0.4, H - 0.5)
kit.rect(top, "Metal1", bars[-1] + 0.02, BAR_Y + 25.15, 23.15, BAR_Y + 25.41)
kit.rect(top, "Metal1", 22.85, 0.5, 23.15, BAR_Y + 25.41)

# Vertical lines on Metal4
EQ, EN, WAKEB, WAKE, MID, VCP_X, MILLER_X = 21.0, 21.7, 22.4, 23.1, 27.9, 37.4, 39.6
vline("Metal4", EQ, 4.4, 39.6)
vline("Metal4", EN, 5.0, 39.6)
vline("Metal4", WAKEB, 2.25, 36.85)
vline("Metal4", WAKE, 2.25, 37.4)
vline("Metal4", MID, 15.78, 36.85)
vline("Metal4", VCP_X, 2.76, 37.36)
vline("Metal4", MILLER_X, 3.27, 37.87)
hline("Metal4", MILLER_X, 42.25, 23.2, 0.3)
kit.via(top, VCP_X, VCP, bottom="Metal3", top="Metal4")

# eq and en ports on the top edge
for x, name in ((EQ, "eq"), (EN, "en")):
    kit.via(top, x, 39.6, bottom="Metal3", top="Metal4")
    vline("Metal3", x, 39.6, H)
    kit.label(top, "Metal3", name, x, H - 0.1)

# NMOS row
# Mnand_eq_n, Mnand_en_n and Mwake_n share one strip: wakeb | stack | vss | wake
ny = 2.0
nand = mos("nmos", 24.0, ny, 0.5, 3)
nand_gates = gates(24.0, 3)                             # eq, en, wakeb
bottom = mos("nmos", 26.4, ny, 2.0, 1)                  # Mbottom: vss | bottom
# Mshort_n and Mempty_n: vcn | vcp | vcn | miller | vcn
chain_n = mos("nmos", 29.6, ny, 2.0, 4)
for x in (nand[2], bottom[0]):
    kit.rect(top, "Metal1", x - 0.08, 0.5, x + 0.08, ny)
kit.rect(top, "Metal1", nand[1] - 0.08, ny, nand[1] + 0.08, ny + 0.62)      # stack node, for M1 area

# Contact the strip's gates, staggered, and run them up to their own levels
for x, y, level, line in ((nand_gates[0], 2.98, 4.4, EQ), (nand_gates[1], 3.58, 5.0, EN),
                          (nand_gates[2], 2.98, 5.6, WAKEB)):
    kit.rect(top, "GatPoly", x - 0.065, ny + 0.5, x + 0.065, y)
    poly_contact(x, y)
    kit.via(top, x, y)
    vline("Metal2", x, y, level)
    hline("Metal2", line, x, level)
    kit.via(top, line, level, bottom="Metal2", top="Metal4")

# Drains of the strip to wakeb and wake
kit.via(top, nand[0], 2.25)
hline("Metal2", WAKEB, nand[0], 2.25)
kit.via(top, WAKEB, 2.25, bottom="Metal2", top="Metal4")
kit.via(top, nand[3], 2.25, top="Metal3")
hline("Metal3", WAKE, nand[3], 2.25)
kit.via(top, WAKE, 2.25, bottom="Metal3", top="Metal4")

# Join Mbottom's and the chain's gates to wake
kit.rect(top, "GatPoly", 26.74, ny + 2.18, 31.6, ny + 2.48)
kit.rect(top, "Cont", 28.22, ny + 2.25, 28.38, ny + 2.41)
kit.via(top, 28.3, ny + 2.33, top="Metal3")
hline("Metal3", WAKE, 28.3, ny + 2.33)
kit.via(top, WAKE, ny + 2.33, bottom="Metal3", top="Metal4")

# Strap the chain's columns: vcn to the plate, vcp and miller to their lines
hline("Metal2", chain_n[0], chain_n[4], 2.25)
for x in (chain_n[0], chain_n[2], chain_n[4]):
    strap_via(x, 2.25)
kit.via(top, chain_n[2], 2.25, bottom="Metal2", top="Metal5")
strap_via(chain_n[1], 2.76)
hline("Metal2", chain_n[1], VCP_X, 2.76)
kit.via(top, VCP_X, 2.76, bottom="Metal2", top="Metal4")
strap_via(chain_n[3], 3.27)
hline("Metal2", chain_n[3], MILLER_X, 3.27)
kit.via(top, MILLER_X, 3.27, bottom="Metal2", top="Metal4")

# Mtie_p and Mtie_n: vcn | mid | vcp, gated by eq
ty = 17.0
tie = mos("nmos", 30.0, ty, 1.0, 2)
kit.rect(top, "GatPoly", 30.34, ty + 1.18, 31.7, ty + 1.48)
kit.rect(top, "Cont", 31.47, ty + 1.25, 31.63, ty + 1.41)
kit.via(top, 31.55, ty + 1.33, top="Metal3")
hline("Metal3", EQ, 31.55, ty + 1.33)
kit.via(top, EQ, ty + 1.33, bottom="Metal3", top="Metal4")
kit.rect(top, "Metal1", tie[0] - 0.08, ty - 0.6, tie[0] + 0.08, ty)
kit.via(top, tie[0], ty - 0.45, top="Metal5")
strap_via(tie[1], ty + 0.25)
hline("Metal2", MID, tie[1], ty + 0.25)
kit.via(top, MID, ty + 0.25, bottom="Metal2", top="Metal4")
strap_via(tie[2], ty + 0.75)
hline("Metal2", tie[2], VCP_X, ty + 0.75)
kit.via(top, VCP_X, ty + 0.75, bottom="Metal2", top="Metal4")

# Rbottom (mid to bottom) above Mbottom's drain
kit.device(top, "rppd", 26.81, 12.5, w="0.5u", l="3u", b=0)
kit.rect(top, "Metal1", bottom[1] - 0.08, ny + 2.0, bottom[1] + 0.08, 12.2)
kit.rect(top, "Metal1", 26.83, 15.63, MID + 0.1, 15.93)
kit.via(top, MID, 15.78, top="Metal4")

# Rzero from vcp to miller
kit.device(top, "rppd", 38.25, 14.0, w="0.5u", l="9.7u", b=0)
kit.via(top, 38.5, 13.72, top="Metal3")
hline("Metal3", VCP_X, 38.5, 13.72, 0.3)
kit.via(top, VCP_X, 13.72, bottom="Metal3", top="Metal4")
kit.via(top, 38.5, 23.98, top="Metal3")
hline("Metal3", 38.5, MILLER_X, 23.98, 0.3)
kit.via(top, MILLER_X, 23.98, bottom="Metal3", top="Metal4")

# PMOS row
py = 36.6
pnand = mos("pmos", 24.0, py, 0.5, 2)                   # vdd | wakeb | vdd
pnand_gates = gates(24.0, 2)                            # eq, en
wake_p = mos("pmos", 26.2, py, 1.0, 1)                  # Mwake_p: wake | vdd
mtop = mos("pmos", 27.6, py, 2.0, 2)                    # Mtop: vdd | top | vdd
# Mptie, Mempty_p and Mshort_p share one strip of 2 um fingers
chain_p = mos("pmos", 29.6, py, 2.0, 12)
chain_nets = ["vcn", "mid", "vcp", "mid", "vcn", "miller", "vcn", "miller", "vcn", "vcp", "vcn", "vcp", "vcn"]
kit.rect(top, "pSD", 23.82, py - 0.3, 36.2, py + 2.3)
for x, y in ((pnand[0], py + 0.5), (pnand[2], py + 0.5), (wake_p[1], py + 1.0), (mtop[0], py + 2.0),
             (mtop[2], py + 2.0)):
    kit.rect(top, "Metal1", x - 0.08, y, x + 0.08, H - 0.5)

# Contact the NAND gates and run them to eq and en
for x, y, line in ((pnand_gates[0], 36.05, EQ), (pnand_gates[1], 35.45, EN)):
    kit.rect(top, "GatPoly", x - 0.065, y, x + 0.065, py - 0.18)
    poly_contact(x, y)
    kit.via(top, x, y)
    hline("Metal2", line, x, y)
    kit.via(top, line, y, bottom="Metal2", top="Metal4")

# Join every other PMOS gate to wakeb, with the NAND's output
kit.rect(top, "GatPoly", 26.54, py - 0.48, 35.68, py - 0.18)
kit.rect(top, "Cont", 27.12, py - 0.41, 27.28, py - 0.25)
kit.via(top, 27.2, py - 0.33)
kit.via(top, pnand[1], py + 0.25)
hline("Metal2", WAKEB, 25.6, py + 0.25)
vline("Metal2", 25.5, py - 0.33, py + 0.25)
hline("Metal2", 25.4, 27.2, py - 0.33)
kit.via(top, WAKEB, py + 0.25, bottom="Metal2", top="Metal4")

# Mwake_p's drain to wake
kit.via(top, wake_p[0], py + 0.8)
hline("Metal2", WAKE, wake_p[0], py + 0.8)
kit.via(top, WAKE, py + 0.8, bottom="Metal2", top="Metal4")

# Rtop (top to mid) below Mtop's drain
kit.device(top, "rppd", 28.01, 30.8, w="0.5u", l="3u", b=0)
kit.rect(top, "Metal1", mtop[1] - 0.08, 33.93, mtop[1] + 0.08, py)
kit.rect(top, "Metal1", MID - 0.1, 30.37, 28.49, 30.67)
kit.via(top, MID, 30.52, top="Metal4")

# Divider's mid point to the mid line
kit.via(top, 11.6, BAR_Y + 25.28, top="Metal3")
hline("Metal3", 11.6, MID, BAR_Y + 25.28, 0.3)
kit.via(top, MID, BAR_Y + 25.28, bottom="Metal3", top="Metal4")

# Strap the PMOS strip by net, one row each
rows = {"mid": py + 0.25, "vcp": py + 0.76, "miller": py + 1.27, "vcn": py + 1.78}
ends = {"mid": MID, "vcp": VCP_X, "miller": MILLER_X}
for net, y in rows.items():
    columns = [x for x, name in zip(chain_p, chain_nets) if name == net]
    for x in columns:
        strap_via(x, y)
    span = columns + ([ends[net]] if net in ends else [])
    hline("Metal2", min(span), max(span), y)
    if net in ends:
        kit.via(top, ends[net], y, bottom="Metal2", top="Metal4")
kit.via(top, chain_p[6], rows["vcn"], bottom="Metal2", top="Metal5")

kit.label(top, "Metal1", "vdd", 0.3, H - 0.45)
kit.label(top, "Metal1", "vss", 0.3, 0.45)
print(kit.write(layout, top))
