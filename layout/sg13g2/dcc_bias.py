"""dcc_bias on IHP SG13G2: the unit sink current (spice/sg13g2/dcc_bias.sp).

XNstop stands at the left above the vss rail, and the four rppd bars stand upright to its
right, joined at alternate ends, so that both ends of the chain are at the bottom. Ports: ibd
(Metal2) on the left edge toward dcc_pump, en (Metal2) on the top edge, vdd and vss on their
rails (Metal1). All coordinates in um."""
import kit

layout, top = kit.new("dcc_bias")
PITCH = 0.7                                 # bar to bar; the bars' implant and block layers overlap
BAR_X = [1.4 + k * PITCH for k in range(4)]
BAR_Y = 1.42                                # bottom of each bar's body
LENGTH = 50.0
W = BAR_X[-1] + 0.7                         # right edge at the last bar's EXTBlock
RAIL = 0.6

# draw the vss rail and its tap
kit.rect(top, "Metal1", 0.0, 0.0, W, 0.72)
kit.device(top, "ptap1", 0.03, 0.03)

# place XNstop: drain (ibd), gate (en) and source (set), left to right
NMOS_X, NMOS_Y = 0.15, 1.22
kit.device(top, "nmos", NMOS_X, NMOS_Y, w="2u", l="0.13u", ng=1)
gate_x = NMOS_X + 0.405
drain_x = NMOS_X + 0.15

# place Rset_1 to Rset_4, left to right
for x in BAR_X:
    kit.device(top, "rppd", x, BAR_Y, w="0.5u", l=f"{LENGTH}u", b=0)

# fill the notches between the bars' heads
kit.rect(top, "pSD", BAR_X[0] - 0.18, BAR_Y - 0.61, BAR_X[-1] + 0.68, BAR_Y + LENGTH + 0.61)
kit.rect(top, "EXTBlock", BAR_X[0] - 0.2, BAR_Y - 0.61, BAR_X[-1] + 0.7, BAR_Y + LENGTH + 0.61)
foot = (BAR_Y - 0.43, BAR_Y - 0.13)
head = (BAR_Y + LENGTH + 0.13, BAR_Y + LENGTH + 0.43)

# join XNstop's source to the foot of Rset_1 (set)
kit.rect(top, "Metal1", NMOS_X + 0.58, foot[0], BAR_X[0] + 0.48, foot[1])
kit.rect(top, "Metal1", NMOS_X + 0.58, foot[0], NMOS_X + 0.74, NMOS_Y + 0.5)

# join the bars at alternate ends
kit.rect(top, "Metal1", BAR_X[0] + 0.02, head[0], BAR_X[1] + 0.48, head[1])        # set_1
kit.rect(top, "Metal1", BAR_X[1] + 0.02, foot[0], BAR_X[2] + 0.48, foot[1])      # set_2
kit.rect(top, "Metal1", BAR_X[2] + 0.02, head[0], BAR_X[3] + 0.48, head[1])        # set_3

# tie Rset_4 to vss
kit.rect(top, "Metal1", BAR_X[3] + 0.02, 0.5, BAR_X[3] + 0.48, foot[1])

# draw the vdd rail and its tap, clear of the bars' implant
TAP_Y = BAR_Y + LENGTH + 1.4
kit.device(top, "ntap1", W - 1.2, TAP_Y)
kit.rect(top, "Metal1", 0.0, TAP_Y + 0.09, W, TAP_Y + 0.09 + RAIL)
TOP = TAP_Y + 1.02

# contact XNstop's gate above its Activ and take en to the top edge
gate_top = NMOS_Y + 2.0
kit.rect(top, "GatPoly", gate_x - 0.065, gate_top, gate_x + 0.065, gate_top + 0.3)
kit.rect(top, "GatPoly", gate_x - 0.15, gate_top + 0.25, gate_x + 0.15, gate_top + 0.55)
kit.rect(top, "Cont", gate_x - 0.08, gate_top + 0.32, gate_x + 0.08, gate_top + 0.48)
kit.via(top, gate_x, gate_top + 0.4)
kit.rect(top, "Metal2", gate_x - 0.1, gate_top + 0.4, gate_x + 0.1, TOP)
kit.label(top, "Metal2", "en", gate_x, TOP - 0.1)

# take XNstop's drain (ibd) to the left edge
kit.via(top, drain_x, NMOS_Y + 0.5)
kit.rect(top, "Metal2", 0.0, NMOS_Y + 0.4, drain_x, NMOS_Y + 0.6)
kit.label(top, "Metal2", "ibd", 0.1, NMOS_Y + 0.5)

# label the rails
kit.label(top, "Metal1", "vss", 0.1, 0.36)
kit.label(top, "Metal1", "vdd", 0.1, TAP_Y + 0.09 + RAIL / 2)
print(kit.write(layout, top))
