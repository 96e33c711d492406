"""dcc_input on IHP SG13G2: the pseudo-NMOS control input stage (spice/sg13g2/dcc_input.sp).

NMOS row at the bottom (Mfoot, then Mdown), PMOS row above (Mpark over Mfoot, so that one
poly line gates both with en, then Mpull's two fingers), vss rail at the bottom and vdd at the
top. Ports: en (Metal1) and in (Metal2) on the left edge, out (Metal2) on the right edge toward
dcc_chain, vcon (Metal3) on the top edge toward dcc_ota, vdd and vss on their rails (Metal1).
All coordinates in um."""
import kit

layout, top = kit.new("dcc_input")
W = 4.2                                     # cell width

# NMOS row, Activ from y = 0.
kit.device(top, "nmos", 0.0, 0.0, w="1u", l="0.13u", ng=1)       # Mfoot: vss at x 0.07, foot at 0.58
kit.device(top, "nmos", 2.0, 0.0, w="1u", l="0.5u", ng=1)        # Mdown: foot at 2.07, out at 2.95
kit.rect(top, "Metal1", 0.58, 0.42, 2.23, 0.58)                   # foot
# PMOS row, Activ from y = 2.4.
kit.device(top, "pmos", 0.0, 2.4, w="0.3u", l="0.13u", ng=1)      # Mpark: vdd at 0.07, out at 0.58
kit.device(top, "pmos", 1.5, 2.4, w="2.4u", l="0.13u", ng=2)      # Mpull: vdd, out, vdd at 1.57, 2.08, 2.59
kit.rect(top, "NWell", -0.5, 2.09, W, 5.3)
kit.rect(top, "pSD", -0.18, 2.1, 3.0, 3.9)

# Rails: vss below, vdd above, each with its tap.
kit.rect(top, "Metal1", -0.5, -1.3, W, -0.7)
kit.device(top, "ptap1", 0.6, -1.39)
kit.rect(top, "Metal1", 0.07, -0.7, 0.23, 0.0)                    # Mfoot's source to vss
kit.rect(top, "Metal1", -0.5, 4.29, W, 4.89)
kit.device(top, "ntap1", 0.6, 4.2)
for x in (0.07, 1.57, 2.59):                                       # Mpark's and Mpull's sources to vdd
    kit.rect(top, "Metal1", x, 2.7 if x < 1 else 3.6, x + 0.16, 4.29)

# en: one poly line from Mfoot's gate to Mpark's, contacted between the rows, out to the left.
kit.rect(top, "GatPoly", 0.34, 1.0, 0.47, 2.4)
kit.rect(top, "GatPoly", 0.255, 1.55, 0.555, 1.85)
kit.rect(top, "Cont", 0.325, 1.62, 0.485, 1.78)
kit.rect(top, "Metal1", -0.5, 1.57, 0.535, 1.83)
kit.label(top, "Metal1", "en", -0.4, 1.7)

# in: Mdown's gate, contacted below the PMOS row, out to the right.
kit.rect(top, "GatPoly", 2.34, 1.18, 2.84, 1.55)
kit.rect(top, "Cont", 2.41, 1.32, 2.57, 1.48)
kit.via(top, 2.49, 1.4)
kit.rect(top, "Metal2", -0.5, 1.3, 2.49, 1.5)
kit.label(top, "Metal2", "in", -0.4, 1.4)

# vcon: Mpull's two gates joined by a poly bar under the PMOS row, out to the right.
kit.rect(top, "GatPoly", 1.84, 1.85, 2.48, 2.25)
kit.rect(top, "Cont", 2.58, 1.92, 2.74, 2.08)
kit.rect(top, "GatPoly", 2.48, 1.85, 2.81, 2.15)
kit.rect(top, "Metal1", 2.53, 1.87, 3.9, 2.13)
kit.via(top, 3.6, 2.0, top="Metal3")
kit.rect(top, "Metal3", 3.5, 2.0, 3.7, 5.3)
kit.label(top, "Metal3", "vcon", 3.6, 5.2)

# out: Mpark's and Mpull's drains and Mdown's drain, on Metal2.
kit.via(top, 0.66, 2.55)
kit.via(top, 2.16, 2.55)
kit.via(top, 3.03, 0.5)
kit.rect(top, "Metal2", 0.66, 2.45, 3.13, 2.65)
kit.rect(top, "Metal2", 2.93, 0.4, 3.13, 2.65)
kit.rect(top, "Metal2", 2.93, 0.4, W, 0.6)
kit.label(top, "Metal2", "out", W - 0.1, 0.5)

kit.label(top, "Metal1", "vdd", 0.0, 4.6)
kit.label(top, "Metal1", "vss", 0.0, -1.0)
print(kit.write(layout, top))
