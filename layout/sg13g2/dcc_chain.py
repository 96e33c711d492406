"""dcc_chain on IHP SG13G2: the complementary buffer chains (spice/sg13g2/dcc_chain.sp).

Columns left to right: square, sharp, the pass gate (outp), the inverter (outn), blend1, blend2,
each with its NMOS in the bottom row and its PMOS above. in (Metal2) is on the left edge, outp and
outn (Metal2) on the right edge toward outbuf, vdd and vss on their rails (Metal1).
All coordinates in um."""
import kit

layout, top = kit.new("dcc_chain")

# Set the column origins and rows
SQUARE, SHARP, PASS, INVERT, BLEND1, BLEND2 = 0.0, 1.1, 2.7, 4.4, 6.02, 7.12
LEFT, RIGHT = -0.4, BLEND2 + 1.15
PMOS_Y = 1.7                                # bottom of the PMOS Activ
LOW, HIGH = 0.85, 1.35                      # gate pad rows between the NMOS and PMOS rows
OUTP_Y, OUTN_Y = 2.0, 0.2                   # output tracks over the PMOS and NMOS rows


def gate_pad(x, y):
    """A contacted poly pad centred at (x, y)."""
    kit.rect(top, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    kit.rect(top, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    kit.rect(top, "Metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def poly(x1, y1, x2, y2):
    kit.rect(top, "GatPoly", x1, y1, x2, y2)


def metal1(x1, y1, x2, y2):
    kit.rect(top, "Metal1", x1, y1, x2, y2)


def metal2(x1, y1, x2, y2):
    kit.rect(top, "Metal2", x1, y1, x2, y2)


# Place the NMOS row
kit.device(top, "nmos", SQUARE, 0.0, w="0.5u", l="0.13u", ng=1)
kit.device(top, "nmos", SHARP, 0.0, w="1u", l="0.13u", ng=2)
kit.device(top, "nmos", PASS, 0.0, w="1u", l="0.13u", ng=2)
kit.device(top, "nmos", INVERT, 0.0, w="0.8u", l="0.13u", ng=2)
# A 0.2 um NMOS is drawn with wider contact heads and its gate 30 nm further right, so it is
# shifted left to line its gate up with the PMOS above.
kit.device(top, "nmos", BLEND1 - 0.03, 0.0, w="0.2u", l="0.13u", ng=1)
kit.device(top, "nmos", BLEND2 - 0.03, 0.0, w="0.2u", l="0.13u", ng=1)

# Place the PMOS row
kit.device(top, "pmos", SQUARE, PMOS_Y, w="1u", l="0.13u", ng=1)
kit.device(top, "pmos", SHARP, PMOS_Y, w="2u", l="0.13u", ng=2)
kit.device(top, "pmos", PASS, PMOS_Y, w="2u", l="0.13u", ng=2)
kit.device(top, "pmos", INVERT, PMOS_Y, w="1.6u", l="0.13u", ng=2)
kit.device(top, "pmos", BLEND1, PMOS_Y, w="0.4u", l="0.13u", ng=1)
kit.device(top, "pmos", BLEND2, PMOS_Y, w="0.4u", l="0.13u", ng=1)
kit.rect(top, "NWell", -0.31, PMOS_Y - 0.31, RIGHT, PMOS_Y + 2.62)
kit.rect(top, "pSD", -0.18, PMOS_Y - 0.3, BLEND2 + 0.99, PMOS_Y + 1.3)

# Draw the vss rail and its taps
metal1(LEFT, -1.05, RIGHT, -0.45)
for x in (0.6, 3.4, 6.4):
    kit.device(top, "ptap1", x, -1.14)
for x in (SQUARE + 0.07, SHARP + 0.07, SHARP + 1.09, INVERT + 0.07, INVERT + 1.09, BLEND1 + 0.04, BLEND2 + 0.04):
    metal1(x, -0.45, x + 0.16, 0.1)

# Draw the vdd rail and its taps
metal1(LEFT, PMOS_Y + 1.69, RIGHT, PMOS_Y + 2.29)
for x in (0.6, 3.4, 6.4):
    kit.device(top, "ntap1", x, PMOS_Y + 1.6)
for x, height in ((SQUARE + 0.07, 1.0), (SHARP + 0.07, 1.0), (SHARP + 1.09, 1.0), (INVERT + 0.07, 0.8),
                  (INVERT + 1.09, 0.8), (BLEND1 + 0.07, 0.4), (BLEND2 + 0.07, 0.4)):
    metal1(x, PMOS_Y + height - 0.1, x + 0.16, PMOS_Y + 1.69)

# Join the gates of each inverter through the gap
for column, fingers in ((SQUARE, 1), (SHARP, 2), (INVERT, 2), (BLEND1, 1), (BLEND2, 1)):
    for finger in range(fingers):
        x = column + 0.34 + finger * 0.51
        poly(x, 0.3, x + 0.13, PMOS_Y)

# Join each inverter's drains through the gap
for x in (SQUARE + 0.58, SHARP + 0.58, INVERT + 0.58):
    metal1(x, 0.3, x + 0.16, PMOS_Y + 0.1)
for x in (BLEND1, BLEND2):
    metal1(x + 0.58, 0.02, x + 0.77, PMOS_Y + 0.4)

# Join the pass gate's source and drain columns through the gap
for x in (PASS + 0.07, PASS + 0.58, PASS + 1.09):
    metal1(x, 0.3, x + 0.16, PMOS_Y + 0.1)

# Bring in from the left edge to square's gate
poly(SQUARE, LOW - 0.15, SQUARE + 0.47, LOW + 0.15)
gate_pad(SQUARE + 0.15, LOW)
kit.via(top, SQUARE + 0.15, LOW)
metal2(LEFT, LOW - 0.1, SQUARE + 0.15, LOW + 0.1)
kit.label(top, "Metal2", "in", LEFT + 0.1, LOW)

# Wire square to sharp's gates
poly(SHARP, LOW - 0.15, SHARP + 0.98, LOW + 0.15)
gate_pad(SHARP + 0.15, LOW)
metal1(SQUARE + 0.58, LOW - 0.13, SHARP + 0.28, LOW + 0.13)

# Tie the pass NMOS gates to the inverter's vdd column
poly(PASS + 0.34, 0.5, PASS + 0.47, LOW)
poly(PASS + 0.85, 0.5, PASS + 0.98, LOW)
poly(PASS + 0.34, LOW - 0.15, INVERT + 0.1, LOW + 0.15)
gate_pad(INVERT - 0.05, LOW)
metal1(INVERT - 0.18, LOW - 0.13, INVERT + 0.23, LOW + 0.13)
metal1(INVERT + 0.07, LOW - 0.13, INVERT + 0.23, PMOS_Y + 0.1)

# Tie the pass PMOS gates to sharp's vss column
poly(PASS + 0.34, HIGH, PASS + 0.47, PMOS_Y)
poly(PASS + 0.85, HIGH, PASS + 0.98, PMOS_Y)
poly(SHARP + 1.2, HIGH - 0.15, PASS + 0.98, HIGH + 0.15)
gate_pad(SHARP + 1.35, HIGH)
metal1(SHARP + 1.09, HIGH - 0.13, SHARP + 1.48, HIGH + 0.13)
metal1(SHARP + 1.09, 0.3, SHARP + 1.25, HIGH + 0.13)

# Wire sharp to the pass gate and the inverter's gates
poly(INVERT + 0.34, LOW - 0.15, INVERT + 1.32, LOW + 0.15)
gate_pad(INVERT + 1.17, LOW)
for x in (SHARP + 0.66, PASS + 0.15, PASS + 1.17, INVERT + 1.17):
    kit.via(top, x, LOW)
metal2(SHARP + 0.66, LOW - 0.1, INVERT + 1.17, LOW + 0.1)

# Contact the blending pair's gates
poly(BLEND1, HIGH - 0.15, BLEND1 + 0.47, HIGH + 0.15)
gate_pad(BLEND1 + 0.15, HIGH)
kit.via(top, BLEND1 + 0.15, HIGH)
poly(BLEND2, LOW - 0.15, BLEND2 + 0.47, LOW + 0.15)
gate_pad(BLEND2 + 0.15, LOW)
kit.via(top, BLEND2 + 0.15, LOW)

# Run outp over the PMOS row to the right edge
# Both output tracks start above the pass gate's drains, so that outp and outn carry the same
# length of Metal2 and cross the same number of the other output's columns.
kit.via(top, PASS + 0.66, OUTP_Y)
kit.via(top, BLEND2 + 0.66, OUTP_Y)
metal2(PASS + 0.56, OUTP_Y - 0.1, RIGHT, OUTP_Y + 0.1)
metal2(BLEND1 + 0.05, HIGH, BLEND1 + 0.25, OUTP_Y)
kit.label(top, "Metal2", "outp", RIGHT - 0.1, OUTP_Y)

# Run outn over the NMOS row to the right edge
kit.via(top, INVERT + 0.66, OUTN_Y)
kit.via(top, BLEND1 + 0.69, OUTN_Y)
metal2(PASS + 0.56, OUTN_Y - 0.1, RIGHT, OUTN_Y + 0.1)
metal2(BLEND2 + 0.05, OUTN_Y, BLEND2 + 0.25, LOW)
kit.label(top, "Metal2", "outn", RIGHT - 0.1, OUTN_Y)

# Label the rails
kit.label(top, "Metal1", "vdd", LEFT + 0.3, PMOS_Y + 1.99)
kit.label(top, "Metal1", "vss", LEFT + 0.3, -0.75)
print(kit.write(layout, top))
