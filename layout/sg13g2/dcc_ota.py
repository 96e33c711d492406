"""dcc_ota on IHP SG13G2

Rows from the bottom: NMOS loads and Mfoot, the NMOS pair between dummies, the PMOS pair between
dummies, PMOS loads and Mpark. Cout covers the lower half. vcp and vcn leave on the right edge
(Metal3), vcon on the bottom edge and en on the top edge (Metal2). Coordinates in um.
"""
import kit

layout, top = kit.new("dcc_ota")
W = 13.86
VSS = 0.12                                  # bottom of the vss rail
ROW1, ROW2, ROW3, ROW4 = 1.45, 4.6, 8.8, 11.0
VDD = 13.6                                  # bottom of the vdd rail
H = VDD - 0.09 + 1.02                       # top of the ntap1's NWell


def gate_pad(x, y):
    """A contacted poly pad centred at (x, y) with its Metal1."""
    kit.rect(top, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    kit.rect(top, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    kit.rect(top, "Metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def column(x, y1, y2):
    """A drain or source column at x (its left edge) stretched from y1 to y2."""
    kit.rect(top, "Metal1", x, y1, x + 0.16, y2)


# Draw the rails, their taps and the NWell
kit.rect(top, "Metal1", 0, VSS, W, VSS + 0.6)
for x in (3.0, 6.0, 11.0):
    kit.device(top, "ptap1", x, VSS - 0.09)
kit.rect(top, "Metal1", 0, VDD, W, VDD + 0.6)
for x in (3.0, 6.0, 11.6):
    kit.device(top, "ntap1", x, VDD - 0.09)
kit.rect(top, "NWell", 0, 8.0, W, H)
kit.rect(top, "pSD", 1.62, ROW3 - 0.3, 13.24, ROW3 + 1.3)
kit.rect(top, "pSD", 4.34, ROW4 - 0.3, 11.75, ROW4 + 2.3)

# Place the NMOS loads and the footer
kit.device(top, "nmos", 3.7, ROW1, w="2u", l="0.13u", ng=1)               # Mfoot: vss 3.77, foot 4.28
kit.device(top, "nmos", 4.9, ROW1, w="4u", l="1u", ng=2)                  # ndiode 4.97, foot 6.35, vcon 7.73

# Place the NMOS pair between its dummies
kit.device(top, "nmos", 0.3, ROW2, w="2u", l="2.5u", ng=1)                # dummy: 0.37, 3.25
kit.device(top, "nmos", 3.9, ROW2, w="4u", l="2.5u", ng=2)                # pdiode 3.97, foot 6.85, vcon 9.73
kit.device(top, "nmos", 10.38, ROW2, w="2u", l="2.5u", ng=1)              # dummy: 10.45, 13.33

# Place the PMOS pair between its dummies
kit.device(top, "pmos", 1.8, ROW3, w="1u", l="2u", ng=1)                  # dummy: 1.87, 4.25
kit.device(top, "pmos", 4.9, ROW3, w="2u", l="2u", ng=2)                  # ndiode 4.97, vdd 7.35, vcon 9.73
kit.device(top, "pmos", 10.38, ROW3, w="1u", l="2u", ng=1)                # dummy: 10.45, 12.83

# Place the PMOS loads and Mpark
kit.device(top, "pmos", 4.52, ROW4, w="8u", l="1u", ng=4)                 # vdd, pdiode, vdd, vcon, vdd from 4.59
kit.device(top, "pmos", 10.76, ROW4, w="0.5u", l="0.13u", ng=1)           # Mpark: vdd 10.83, vcon 11.34

# Tie the NMOS dummies to vss
for left, right in ((0.3, 3.48), (10.38, 13.56)):
    kit.rect(top, "GatPoly", left + 0.34, ROW2 + 2.0, right - 0.34, ROW2 + 2.48)
    gate_pad((left + right) / 2, ROW2 + 2.33)
    kit.rect(top, "Metal1", left + 0.07, ROW2 + 2.2, right - 0.07, ROW2 + 2.46)
    column(left + 0.07, VSS + 0.6, ROW2 + 2.46)
    column(right - 0.23, ROW2 + 2.0, ROW2 + 2.46)

# Tie the PMOS dummies to vdd
for left, right in ((1.8, 4.48), (10.38, 13.06)):
    kit.rect(top, "GatPoly", left + 0.34, ROW3 - 0.48, right - 0.34, ROW3)
    gate_pad((left + right) / 2, ROW3 - 0.33)
    kit.rect(top, "Metal1", left + 0.07, ROW3 - 0.46, right - 0.07, ROW3 - 0.2)
    column(left + 0.07, ROW3 - 0.46, ROW3)
    column(right - 0.23, ROW3 - 0.46, ROW3)
column(1.87, ROW3 + 1.0, VDD)
column(12.83, ROW3 + 1.0, VDD)

# Connect vss and vdd sources
column(3.77, VSS + 0.6, ROW1)
for x in (4.59, 7.35, 10.11, 10.83):
    column(x, ROW4 + (0.5 if x > 10.5 else 2.0), VDD)
column(7.35, ROW3 + 1.0, ROW4)

# Join foot: Mfoot, the loads' and the pair's sources
kit.rect(top, "Metal1", 4.28, 3.75, 7.01, 4.01)
column(4.28, ROW1 + 2.0, 4.01)
column(6.35, ROW1 + 2.0, 4.01)
column(6.85, 3.75, ROW2)

# Tie ndiode: the NMOS loads' gates and drain up to the PMOS pair
kit.rect(top, "GatPoly", 4.9, 0.95, 7.62, 1.29)
kit.rect(top, "Cont", 4.97, 1.02, 5.13, 1.18)
column(4.97, 0.97, ROW1)
kit.via(top, 5.05, 2.4)
kit.via(top, 5.05, ROW3 + 0.5)
kit.rect(top, "Metal2", 4.95, 2.4, 5.15, ROW3 + 0.5)

# Tie pdiode: the PMOS loads' gates and drain down to the NMOS pair
kit.rect(top, "GatPoly", 4.86, 10.45, 10.0, 10.85)
kit.rect(top, "Cont", 5.97, 10.52, 6.13, 10.68)
column(5.97, 10.47, ROW4)
kit.via(top, 6.05, 10.6)
kit.via(top, 4.05, 5.6)
kit.rect(top, "Metal2", 3.95, 5.6, 4.15, 10.7)
kit.rect(top, "Metal2", 3.95, 10.5, 6.05, 10.7)

# Bring vcp and vcn out on Metal3
for x, y, line in ((5.6, ROW2 + 2.33, 7.35), (8.3, ROW2 + 2.33, 8.0)):
    kit.rect(top, "GatPoly", x - 0.15, ROW2 + 2.0, x + 0.15, y + 0.15)
    gate_pad(x, y)
    kit.rect(top, "Metal1", x - 0.13, y, x + 0.13, line)
    kit.via(top, x, line, top="Metal3")
for x, y, line in ((6.4, ROW3 - 0.33, 7.35), (9.1, ROW3 - 0.33, 8.0)):
    kit.rect(top, "GatPoly", x - 0.15, y - 0.15, x + 0.15, ROW3)
    gate_pad(x, y)
    kit.rect(top, "Metal1", x - 0.13, line, x + 0.13, y)
    kit.via(top, x, line, top="Metal3")
kit.rect(top, "Metal3", 5.4, 7.25, W, 7.45)
kit.rect(top, "Metal3", 8.1, 7.9, W, 8.1)
kit.label(top, "Metal3", "vcp", W - 0.1, 7.35)
kit.label(top, "Metal3", "vcn", W - 0.1, 8.0)

# Gather vcon on one Metal2 track and take it to the bottom edge
kit.rect(top, "Metal2", 9.71, 0, 9.91, 11.35)
kit.via(top, 7.81, 2.4)
kit.rect(top, "Metal2", 7.81, 2.3, 9.91, 2.5)
kit.via(top, 9.81, ROW3 + 0.5)
kit.via(top, 8.81, 11.25)
kit.via(top, 11.42, 11.25)
kit.rect(top, "Metal2", 8.81, 11.15, 11.42, 11.35)
kit.label(top, "Metal2", "vcon", 9.81, 0.1)

# Place Cout and tie its plates
kit.device(top, "cmim", 0.6, VSS + 0.6, w="7.3u", l="7.3u")               # Metal5 from (0, 0.12) to (8.5, 8.62)
kit.via(top, 1.5, VSS + 0.3, top="Metal5")
kit.device(top, "via_stack", 9.81, 5.6, b_layer="Metal1", t_layer="TopMetal1", vn_columns=1, vn_rows=1,
           vt1_columns=1, vt1_rows=1, vt2_columns=1, vt2_rows=1)
for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
    half = kit.PAD[metal] / 2
    kit.rect(top, metal, 9.81 - half, 5.6 - half, 9.81 + half, 5.6 + half)
kit.rect(top, "TopMetal1", 7.0, 4.78, 10.63, 6.42)

# Route en from Mfoot and Mpark to the top edge
kit.rect(top, "GatPoly", 4.04, 0.93, 4.55, 1.29)
kit.rect(top, "Cont", 4.32, 1.0, 4.48, 1.16)
kit.via(top, 4.4, 1.08, top="Metal3")
kit.rect(top, "Metal3", 4.4, 0.98, 13.65, 1.18)
kit.via(top, 13.65, 1.08, bottom="Metal2", top="Metal3")
kit.rect(top, "GatPoly", 11.015, 10.45, 11.315, 10.85)
kit.rect(top, "Cont", 11.085, 10.52, 11.245, 10.68)
kit.via(top, 11.165, 10.6)
kit.rect(top, "Metal2", 11.165, 10.5, 13.65, 10.7)
kit.rect(top, "Metal2", 13.55, 1.08, 13.75, H)
kit.label(top, "Metal2", "en", 13.65, H - 0.1)

kit.label(top, "Metal1", "vdd", 0.2, VDD + 0.3)
kit.label(top, "Metal1", "vss", 0.2, VSS + 0.3)
print(kit.write(layout, top))
