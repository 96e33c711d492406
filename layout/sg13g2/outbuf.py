"""outbuf on IHP SG13G2: the clock output buffer (spice/sg13g2/outbuf.sp).

Two halves mirrored about x = 0, p on the left and n on the right, each from the centre outward:
blend inverter, predriver, output inverter and a dummy in each row. NMOS row at the bottom, PMOS
row above, gates joined across the channel between them. Ports: inp and inn (Metal3, over the
vss rail) on the left edge, outp and outn (Metal2) on the top edge toward dcc_pump, vdd and vss
on their rails (Metal1).
All coordinates in um."""
import kit

layout, top = kit.new("outbuf")

X = 7.1                                     # half width
PB = 2.2                                    # PMOS Activ bottom
BAND_B = 1.35                               # predriver gate pads
BAND_A = 1.85                               # blend and output gate pads, pre_n or pre_p
CROSS = 1.23                                # cross wires leave the blend drains here and land on band A
TRACK = {"p": -0.6, "n": -1.02}             # input tracks, over the vss rail
BLEND, PRE, OUT = 0.2, 1.75, 3.3            # inner Activ edge of each inverter
DUMMY_N, DUMMY_P = OUT + 1.62, OUT + 2.64
VSS = (-1.23, -0.51)
VDD = (5.0, 6.22)
TOP = 6.22


def span(side, x1, x2):
    """A half's own x range: as given on the right (n), mirrored on the left (p)."""
    return (x1, x2) if side == "n" else (-x2, -x1)


def rect(side, layer, x1, y1, x2, y2):
    a, b = span(side, x1, x2)
    kit.rect(top, layer, a, y1, b, y2)


def mos(side, kind, x, y, width, **params):
    a, _ = span(side, x, x + width)
    kit.device(top, kind, a, y, l="0.13u", **params)


def via1(side, x, y):
    """One Via1 with its pads upright, to sit on a 0.21 um column."""
    a, _ = span(side, x, x)
    kit.device(top, "via_stack", a, y, rotate=90, b_layer="Metal1", t_layer="Metal2",
                vn_columns=1, vn_rows=1)


def gate_pad(side, x, y, metal=0.155):
    """A contact on poly at (x, y), with its GatPoly pad and a Metal1 pad of half width metal."""
    rect(side, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    rect(side, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect(side, "Metal1", x - metal, y - 0.15, x + metal, y + 0.15)


for side in ("p", "n"):
    # place both rows
    mos(side, "nmos", BLEND, 0.0, 0.81, w="1.2u", ng=1)
    mos(side, "nmos", PRE, 0.0, 1.32, w="2u", ng=2)
    mos(side, "nmos", OUT, 0.0, 1.32, w="3u", ng=2)
    mos(side, "nmos", DUMMY_N, 0.0, 0.81, w="1u", ng=1)
    mos(side, "pmos", BLEND, PB, 1.32, w="2.4u", ng=2)
    mos(side, "pmos", PRE, PB, 1.32, w="4.36u", ng=2)
    mos(side, "pmos", OUT, PB, 2.34, w="6u", ng=4)
    mos(side, "pmos", DUMMY_P, PB, 0.81, w="1.5u", ng=1)

    # join the gates across the channel
    for x0, fingers, n_top in ((BLEND, 1, 1.2), (PRE, 2, 1.0), (OUT, 2, 1.5)):
        for k in range(fingers):
            rect(side, "GatPoly", x0 + 0.34 + 0.51 * k, n_top, x0 + 0.47 + 0.51 * k, PB)
    rect(side, "GatPoly", BLEND + 0.85, BAND_A - 0.15, BLEND + 0.98, PB)
    rect(side, "GatPoly", BLEND + 0.34, BAND_A - 0.15, BLEND + 1.21, BAND_A + 0.15)
    rect(side, "GatPoly", PRE + 0.05, BAND_B - 0.15, PRE + 0.98, BAND_B + 0.15)
    for k in (2, 3):
        rect(side, "GatPoly", OUT + 0.34 + 0.51 * k, BAND_A - 0.15, OUT + 0.47 + 0.51 * k, PB)
    rect(side, "GatPoly", OUT + 0.05, BAND_A - 0.15, OUT + 2.0, BAND_A + 0.15)
    gate_pad(side, BLEND + 1.06, BAND_A, metal=0.105)
    gate_pad(side, PRE + 0.2, BAND_B)
    gate_pad(side, OUT + 0.2, BAND_A)

    # tie the drains across the channel
    for x0, n_top in ((BLEND, 1.2), (PRE, 1.0), (OUT, 1.5)):
        rect(side, "Metal1", x0 + 0.555, n_top - 0.2, x0 + 0.765, PB + 0.2)

    # run the own pre net from the blend gate to the output gate
    rect(side, "Metal1", BLEND + 0.955, BAND_A - 0.15, OUT + 0.355, BAND_A + 0.15)

    # land the cross wires
    via1(side, BLEND + 0.66, CROSS)
    via1(side, BLEND + 1.06, BAND_A)

    # bring the input down to the predriver gate
    kit.device(top, "via_stack", span(side, PRE + 0.2, PRE + 0.2)[0], BAND_B, b_layer="Metal1", t_layer="Metal2",
               vn_columns=1, vn_rows=1)
    rect(side, "Metal2", PRE + 0.1, min(TRACK.values()) - 0.1, PRE + 0.3, BAND_B + 0.1)
    kit.device(top, "via_stack", span(side, PRE + 0.2, PRE + 0.2)[0], TRACK["p"], b_layer="Metal2",
               t_layer="Metal3", vn_columns=1, vn_rows=1)

    # join the output drains and run them up to the top edge
    via1(side, OUT + 0.66, 3.3)
    via1(side, OUT + 1.68, 3.3)
    rect(side, "Metal2", OUT + 0.56, 3.2, OUT + 1.78, 3.4)
    rect(side, "Metal2", OUT + 1.07, 3.2, OUT + 1.27, TOP)

    # tie sources and dummies to the rails
    for x in (BLEND + 0.07, PRE + 0.07, PRE + 1.09, OUT + 0.07, OUT + 1.09, DUMMY_N + 0.07, DUMMY_N + 0.58):
        rect(side, "Metal1", x, VSS[1] - 0.05, x + 0.16, 0.1)
    rect(side, "GatPoly", DUMMY_N + 0.34, 1.0, DUMMY_N + 0.47, BAND_B + 0.15)
    rect(side, "GatPoly", DUMMY_N + 0.34, BAND_B - 0.15, DUMMY_N + 0.95, BAND_B + 0.15)
    gate_pad(side, DUMMY_N + 0.8, BAND_B)
    rect(side, "Metal1", DUMMY_N + 0.58, 0.5, DUMMY_N + 0.955, BAND_B + 0.15)
    for x, y in ((BLEND + 0.07, 3.4), (BLEND + 1.09, 3.4), (PRE + 0.07, 4.38), (PRE + 1.09, 4.38),
                 (OUT + 0.07, 3.7), (OUT + 1.09, 3.7), (OUT + 2.11, 3.7), (DUMMY_P + 0.07, 3.7)):
        rect(side, "Metal1", x, y - 0.1, x + 0.16, VDD[0] + 0.05)
    rect(side, "GatPoly", DUMMY_P + 0.34, 3.8, DUMMY_P + 0.95, 4.1)
    gate_pad(side, DUMMY_P + 0.8, 3.95)
    rect(side, "Metal1", DUMMY_P + 0.58, 3.6, DUMMY_P + 0.955, VDD[0] + 0.05)

# cross the blend drains over to the other half's pre net
# Both wires leave at CROSS and land on band A in the mirrored places, so only the hop in the
# middle differs: pre_n turns up on Metal2 at x = 0 and pre_p bridges over it on Metal3.
drain, land = BLEND + 0.66, BLEND + 1.06
kit.rect(top, "Metal2", -drain - 0.145, CROSS - 0.1, 0.1, CROSS + 0.1)
kit.rect(top, "Metal2", -0.1, CROSS - 0.1, 0.1, BAND_A + 0.1)
kit.rect(top, "Metal2", -0.1, BAND_A - 0.1, land + 0.145, BAND_A + 0.1)
kit.rect(top, "Metal2", 0.355, CROSS - 0.1, drain + 0.145, CROSS + 0.1)
kit.device(top, "via_stack", 0.5, CROSS, b_layer="Metal2", t_layer="Metal3", vn_columns=1, vn_rows=1)
kit.rect(top, "Metal3", -0.645, CROSS - 0.1, 0.645, CROSS + 0.1)
kit.rect(top, "Metal3", -0.6, CROSS - 0.1, -0.4, BAND_A + 0.1)
kit.device(top, "via_stack", -0.5, BAND_A, b_layer="Metal2", t_layer="Metal3", vn_columns=1, vn_rows=1)
kit.rect(top, "Metal2", -land - 0.145, BAND_A - 0.1, -0.355, BAND_A + 0.1)

# wells and implants
kit.rect(top, "NWell", -X, PB - 0.31, X, TOP)
kit.rect(top, "pSD", -(DUMMY_P + 0.99), PB - 0.3, DUMMY_P + 0.99, 4.68)

# rails with their taps
kit.rect(top, "Metal1", -X, VSS[0], X, VSS[1])
kit.rect(top, "Metal1", -X, VDD[0], X, VDD[1])
kit.device(top, "ptap1", -6.5, VSS[1] - 0.69, w="13u", l="0.78u")
kit.device(top, "ntap1", -6.5, 4.98, w="13u", l="1u")

# input tracks from the left edge, twisted at x = 0
# Each input runs the upper track over its own half, so the two see the same neighbours. The
# tracks run on past the right predriver to match the left half's surroundings there.
upper, lower = TRACK["p"], TRACK["n"]
right = PRE + 1.4
kit.rect(top, "Metal3", -X, upper - 0.1, 0.1, upper + 0.1)
kit.rect(top, "Metal3", -0.1, lower - 0.1, 0.1, upper + 0.1)
kit.rect(top, "Metal3", -0.1, lower - 0.1, right, lower + 0.1)
kit.rect(top, "Metal3", -X, lower - 0.1, -0.355, lower + 0.1)
kit.device(top, "via_stack", -0.5, lower, b_layer="Metal3", t_layer="Metal4", vn_columns=1, vn_rows=1)
kit.rect(top, "Metal4", -0.645, lower - 0.1, 0.6, lower + 0.1)
kit.rect(top, "Metal4", 0.4, lower - 0.1, 0.6, upper + 0.1)
kit.device(top, "via_stack", 0.5, upper, b_layer="Metal3", t_layer="Metal4", vn_columns=1, vn_rows=1)
kit.rect(top, "Metal3", 0.355, upper - 0.1, right, upper + 0.1)
kit.label(top, "Metal3", "inp", -X + 0.1, upper)
kit.label(top, "Metal3", "inn", -X + 0.1, lower)

# labels
kit.label(top, "Metal2", "outp", -(OUT + 1.17), TOP - 0.1)
kit.label(top, "Metal2", "outn", OUT + 1.17, TOP - 0.1)
kit.label(top, "Metal1", "vdd", 0.0, sum(VDD) / 2)
kit.label(top, "Metal1", "vss", 0.0, sum(VSS) / 2)
print(kit.write(layout, top))
