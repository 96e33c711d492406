"""dcc_pump on IHP SG13G2: the steered charge pump (spice/sg13g2/dcc_pump.sp).

NMOS row above the vss rail (sink switches between dummies, sense pair, Mfoot), PMOS row below
the vdd rail (source switches between dummies, Msource, Mdiode, Mpark). ckp and ckn leave on
the bottom edge, vcp and vcn on the left, ibd on the right and en on the top. Units are um."""
import kit

layout, top = kit.new("dcc_pump")
W = 12.38
H = 5.36


def via1(x, y):
    kit.rect(top, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def landing(x, y):
    """Metal1 widened around a Via1 on a device column."""
    kit.rect(top, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    via1(x, y)


def drop(x, y, bottom, top_edge):
    """Via1 and Via2 stacked from Metal1 to a Metal3 track, with a flat Metal2 pad between."""
    kit.rect(top, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    via1(x, y)
    kit.rect(top, "Metal2", x - 0.26, bottom, x + 0.26, top_edge)
    kit.rect(top, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def gate_contact(x, y):
    kit.rect(top, "GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    kit.rect(top, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# Place the switch quad between dummies of the same length
SWITCH = 1.79
DUMMIES = (0.40, 4.06)
ROW_N, ROW_P = 1.55, 2.78
kit.device(top, "nmos", SWITCH, ROW_N, w="0.6u", l="0.5u", ng=2)      # Msink_p, Msink_n
kit.device(top, "pmos", SWITCH, ROW_P, w="1u", l="0.5u", ng=2)        # Msource_p, Msource_n
for x in DUMMIES:
    kit.device(top, "nmos", x, ROW_N, w="0.3u", l="0.5u", ng=1)
    kit.device(top, "pmos", x, ROW_P, w="0.5u", l="0.5u", ng=1)
VCP_X, MID_X, VCN_X = SWITCH + 0.15, SWITCH + 1.03, SWITCH + 1.91
CKN_X, CKP_X = SWITCH + 0.59, SWITCH + 1.47

# Place the sense pair, Mfoot and the mirror
SENSE, FOOT = 5.45, 10.72
SOURCE, DIODE, PARK = 5.45, 7.28, FOOT + 0.51
kit.device(top, "nmos", SENSE, 1.40, w="1.52u", l="2u", ng=2)          # Msense_p, Msense_n
kit.device(top, "nmos", FOOT, 1.02, w="2u", l="0.13u", ng=2)
kit.device(top, "pmos", SOURCE, ROW_P, w="0.75u", l="0.5u", ng=1)
kit.device(top, "pmos", DIODE, ROW_P, w="1u", l="0.5u", ng=1)
kit.device(top, "pmos", PARK, ROW_P, w="0.5u", l="0.13u", ng=1)
kit.rect(top, "pSD", SOURCE - 0.18, ROW_P - 0.3, DIODE + 1.36, ROW_P + 1.3)

# Draw the rails with their taps
kit.rect(top, "Metal1", 0, 0, W, 0.84)
kit.rect(top, "Metal1", 0, 4.31, W, 5.15)
for x in (0.3, 3.0, 5.7, 8.4):
    kit.device(top, "ptap1", x, 0.03)

# Space the ntap1s 3 um apart, because each carries its own nBuLay (NBL.b)
for x in (0.3, 3.3, 6.3, 9.3):
    kit.device(top, "ntap1", x, 4.34)
kit.rect(top, "NWell", 0, 2.47, W, H)

# Tie the dummies to their rails
for x in DUMMIES:
    kit.rect(top, "GatPoly", x + 0.34, 1.2, x + 0.84, ROW_N)
    gate_contact(x + 0.59, 1.2)
    kit.rect(top, "Metal1", x + 0.07, 0.84, x + 1.11, ROW_N)
    kit.rect(top, "GatPoly", x + 0.34, ROW_P + 0.5, x + 0.84, 3.5)
    gate_contact(x + 0.59, 3.5)
    kit.rect(top, "Metal1", x + 0.07, ROW_P + 0.5, x + 1.11, 4.31)

# Run ckn and ckp as single poly lines through both rows, down to the bottom edge
for x, name in ((CKN_X, "ckn"), (CKP_X, "ckp")):
    kit.rect(top, "GatPoly", x - 0.25, 1.2, x + 0.25, ROW_P)
    gate_contact(x, 1.2)
    kit.rect(top, "Metal1", x - 0.13, 1.02, x + 0.13, 1.37)
    via1(x, 1.2)
    kit.rect(top, "Metal2", x - 0.1, 0, x + 0.1, 1.35)
    kit.label(top, "Metal2", name, x, 0.1)

# Join the switch drains into vcp and vcn
for x in (VCP_X, VCN_X):
    kit.rect(top, "Metal1", x - 0.08, ROW_N + 0.3, x + 0.08, ROW_P)

# Carry sink from the switches to the sense drain
# The sink and source lines start left of vcp's drain, so that they cross ckn and vcp as they
# cross ckp and vcn: with sink crossing ckp alone, 40 aF of ckp feedthrough into sink moved the
# balance by 1.1% of duty at ss.
kit.rect(top, "Metal1", MID_X - 0.105, ROW_N, MID_X + 0.105, 2.0)
via1(MID_X, 1.7)
landing(SENSE + 2.53, 1.7)
kit.rect(top, "Metal2", VCP_X - 0.12, 1.6, SENSE + 2.68, 1.8)

# Carry source from Msource to the switches
kit.rect(top, "Metal1", MID_X - 0.105, ROW_P, MID_X + 0.105, ROW_P + 0.5)
via1(MID_X, 2.93)
landing(SOURCE + 0.15, 2.93)
kit.rect(top, "Metal2", VCP_X - 0.12, 2.83, SOURCE + 0.3, 3.03)

# Route vcp and vcn as equal Metal3 tracks from the left edge to the sense gates
# They run on Metal3, clear of the sink and source lines on Metal2, because any capacitance to
# those nodes swings at every clock edge and acts as a conductance across the filter.
SENSE_P, SENSE_N = SENSE + 1.43, SENSE + 3.63
TRACK_END = SENSE_N + 0.4
kit.rect(top, "Metal3", 0, 2.42, TRACK_END, 2.62)
kit.rect(top, "Metal3", 0, 2.01, TRACK_END, 2.21)
for x in (SENSE_P, SENSE_N):
    kit.rect(top, "GatPoly", x - 0.15, 2.16, x + 0.15, 2.53)
    kit.rect(top, "Cont", x - 0.08, 2.3, x + 0.08, 2.46)
kit.rect(top, "Metal1", SENSE_P - 0.105, 2.25, SENSE_P + 0.105, 2.69)
kit.rect(top, "Metal1", SENSE_N - 0.105, 1.965, SENSE_N + 0.105, 2.51)
for x in (VCP_X, SENSE_P):
    drop(x, 2.52, 2.34, 2.62)
for x in (VCN_X, SENSE_N):
    drop(x, 2.11, 2.01, 2.29)
kit.label(top, "Metal3", "vcp", 0.1, 2.52)
kit.label(top, "Metal3", "vcn", 0.1, 2.11)

# Join foot under the sense pair and over to Mfoot
kit.rect(top, "Metal1", SENSE + 0.07, 1.06, SENSE + 4.99, 1.22)
for x in (SENSE + 0.07, SENSE + 4.83):
    kit.rect(top, "Metal1", x, 1.06, x + 0.16, 1.40)
landing(SENSE + 4.91, 1.7)
landing(FOOT + 0.66, 1.7)
kit.rect(top, "Metal2", SENSE + 4.76, 1.6, FOOT + 0.81, 1.8)
for x in (FOOT + 0.07, FOOT + 1.09):
    kit.rect(top, "Metal1", x, 0.84, x + 0.16, 1.02)

# Gate Mfoot and Mpark from one en line, contacted above Mpark
kit.rect(top, "GatPoly", FOOT + 0.34, 2.09, FOOT + 0.98, 2.3)
kit.rect(top, "GatPoly", FOOT + 0.85, 2.2, FOOT + 0.98, ROW_P)
kit.rect(top, "GatPoly", PARK + 0.01, 3.53, PARK + 0.47, 3.83)
kit.rect(top, "GatPoly", PARK + 0.34, ROW_P + 0.5, PARK + 0.47, 3.83)
kit.rect(top, "Cont", PARK + 0.08, 3.6, PARK + 0.24, 3.76)
kit.rect(top, "Metal1", PARK + 0.03, 3.5, PARK + 0.29, 3.86)
via1(PARK + 0.16, 3.68)
kit.rect(top, "Metal2", PARK + 0.06, 3.53, PARK + 0.26, H)
kit.label(top, "Metal2", "en", PARK + 0.16, H - 0.1)

# Tie the mirror sources to vdd
for x in (SOURCE + 0.95, DIODE + 0.07, PARK + 0.58):
    kit.rect(top, "Metal1", x, ROW_P, x + 0.16, 4.31)

# Short Mdiode and join the mirror gates with a poly bar
kit.rect(top, "GatPoly", SOURCE + 0.34, 3.85, DIODE + 0.84, 4.15)
kit.rect(top, "GatPoly", SOURCE + 0.34, ROW_P + 0.75, SOURCE + 0.84, 3.85)
kit.rect(top, "Cont", DIODE + 0.51, 3.92, DIODE + 0.67, 4.08)
kit.rect(top, "Metal1", DIODE + 0.51, 3.87, DIODE + 1.11, 4.13)
kit.rect(top, "Metal1", DIODE + 0.95, ROW_P + 1.0, DIODE + 1.11, 4.13)

# Take ibd to the right edge past Mpark
landing(DIODE + 1.03, 2.93)
landing(PARK + 0.15, 2.93)
kit.rect(top, "Metal2", DIODE + 0.88, 2.83, W, 3.03)
kit.label(top, "Metal2", "ibd", W - 0.1, 2.93)

kit.label(top, "Metal1", "vdd", 0.2, 4.7)
kit.label(top, "Metal1", "vss", 0.2, 0.4)
print(kit.write(layout, top))
