* Phase-frequency detector
.subckt pfd ref fb up upb dn dnb vdd vss

* arm the up flop while ref is low
Nup_arm_ref up_charge ref vdd vdd pmos_lvt l=20n nfin=2
Nup_arm_reset up_armed reset up_charge vdd pmos_lvt l=20n nfin=2
Nup_disarm up_armed reset vss vss nmos_lvt l=20n nfin=2
* hold the armed node against leakage while ref stays high; without it up_armed drifts
* like dn_armed below. The holders are weak, so the arm and disarm devices overpower them.
Nup_sense_p up_armed_b up_armed vdd vdd pmos_lvt l=20n nfin=1
Nup_sense_n up_armed_b up_armed vss vss nmos_lvt l=20n nfin=1
Nup_hold_p up_armed up_armed_b vdd vdd pmos_rvt l=40n nfin=1
Nup_hold_n up_armed up_armed_b vss vss nmos_rvt l=40n nfin=1

* fire on the rising ref edge, release on reset
Nup_fire_ref up_latch ref up_stack vss nmos_lvt l=20n nfin=2
Nup_fire_armed up_stack up_armed vss vss nmos_lvt l=20n nfin=2
Nup_release up_latch up_armed vdd vdd pmos_lvt l=20n nfin=2
Nup_keep_p up_latch up_drive vdd vdd pmos_rvt l=40n nfin=1  ; weak keepers give the node a DC state
Nup_keep_n up_latch up_drive vss vss nmos_rvt l=40n nfin=1

* drive up and upb together
Nup_drive_p up_drive up_latch vdd vdd pmos_lvt l=20n nfin=6
Nup_drive_n up_drive up_latch vss vss nmos_lvt l=20n nfin=4
Nup_pass_n up_drive vdd up vss nmos_lvt l=20n nfin=2  ; matches the delay of the inverter below
Nup_pass_p up_drive vss up vdd pmos_lvt l=20n nfin=2
Nupb_p upb up_drive vdd vdd pmos_lvt l=20n nfin=4
Nupb_n upb up_drive vss vss nmos_lvt l=20n nfin=2

* arm the down flop while fb is low
Ndn_arm_fb dn_charge fb vdd vdd pmos_lvt l=20n nfin=2
Ndn_arm_reset dn_armed reset dn_charge vdd pmos_lvt l=20n nfin=2
Ndn_disarm dn_armed reset vss vss nmos_lvt l=20n nfin=2
* hold the armed node against leakage while fb stays high: at ss 125 C, with fb held high
* by the divider's reset, dn_armed leaked from 0.10 to 0.37 V in 28 ns and dn fired
Ndn_sense_p dn_armed_b dn_armed vdd vdd pmos_lvt l=20n nfin=1
Ndn_sense_n dn_armed_b dn_armed vss vss nmos_lvt l=20n nfin=1
Ndn_hold_p dn_armed dn_armed_b vdd vdd pmos_rvt l=40n nfin=1
Ndn_hold_n dn_armed dn_armed_b vss vss nmos_rvt l=40n nfin=1

* fire on the rising fb edge, release on reset
Ndn_fire_fb dn_latch fb dn_stack vss nmos_lvt l=20n nfin=2
Ndn_fire_armed dn_stack dn_armed vss vss nmos_lvt l=20n nfin=2
Ndn_release dn_latch dn_armed vdd vdd pmos_lvt l=20n nfin=2
Ndn_keep_p dn_latch dn_drive vdd vdd pmos_rvt l=40n nfin=1  ; weak keepers give the node a DC state
Ndn_keep_n dn_latch dn_drive vss vss nmos_rvt l=40n nfin=1

* drive dn and dnb together
Ndn_drive_p dn_drive dn_latch vdd vdd pmos_lvt l=20n nfin=6
Ndn_drive_n dn_drive dn_latch vss vss nmos_lvt l=20n nfin=4
Ndn_pass_n dn_drive vdd dn vss nmos_lvt l=20n nfin=2  ; matches the delay of the inverter below
Ndn_pass_p dn_drive vss dn vdd pmos_lvt l=20n nfin=2
Ndnb_p dnb dn_drive vdd vdd pmos_lvt l=20n nfin=4
Ndnb_n dnb dn_drive vss vss nmos_lvt l=20n nfin=3

* reset both flops once both are high
Nboth_up both up_drive vdd vdd pmos_lvt l=20n nfin=1
Nboth_dn both dn_drive vdd vdd pmos_lvt l=20n nfin=1
Nboth_stack_up both up_drive both_stack vss nmos_lvt l=20n nfin=3
Nboth_stack_dn both_stack dn_drive vss vss nmos_lvt l=20n nfin=3
Nreset_p reset both vdd vdd pmos_lvt l=20n nfin=5
Nreset_n reset both vss vss nmos_lvt l=20n nfin=3

* load local nets
Cwup_charge up_charge vss {cwire}
Cwup_armed up_armed vss {cwire}
Cwup_armed_b up_armed_b vss {cwire}
Cwup_latch up_latch vss {cwire}
Cwup_stack up_stack vss {cwire}
Cwup_drive up_drive vss {cwire}
Cwdn_charge dn_charge vss {cwire}
Cwdn_armed dn_armed vss {cwire}
Cwdn_armed_b dn_armed_b vss {cwire}
Cwdn_latch dn_latch vss {cwire}
Cwdn_stack dn_stack vss {cwire}
Cwdn_drive dn_drive vss {cwire}
Cwboth both vss {cwire}
Cwboth_stack both_stack vss {cwire}
Cwreset reset vss {cwire}
.ends
