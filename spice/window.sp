* Window comparator
.subckt window vctrl vlo vhi clk en hi lo vdd vss

* compare vctrl with vhi while clk is low
Nhi_tail hi_tail clk vdd vdd pmos_slvt l=20n nfin=2
Nhi_in_set hi_set_pair vhi hi_tail vdd pmos_slvt l=20n nfin=2
Nhi_in_clear hi_clear_pair vctrl hi_tail vdd pmos_slvt l=20n nfin=2
Nhi_latch_ps hi_set hi_clear hi_set_pair vdd pmos_lvt l=20n nfin=1
Nhi_latch_pc hi_clear hi_set hi_clear_pair vdd pmos_lvt l=20n nfin=1
Nhi_latch_ns hi_set hi_clear vss vss nmos_lvt l=20n nfin=1
Nhi_latch_nc hi_clear hi_set vss vss nmos_lvt l=20n nfin=1
Nhi_reset_s hi_set clk vss vss nmos_lvt l=20n nfin=1
Nhi_reset_c hi_clear clk vss vss nmos_lvt l=20n nfin=1

* buffer the decision
* The latch drives two equal minimum inverters rather than the write devices. Both latch nodes
* rise about 0.28 V together before they split, which half opens the writes at ff 125 C, and a
* write's gate load depends on the held state, so the holder would push each decision toward
* the opposite of the last one (alternate decisions over 1.5 mV at 0.665 V).
Nhi_set_inv_p hi_set_n hi_set vdd vdd pmos_lvt l=20n nfin=1
Nhi_set_inv_n hi_set_n hi_set vss vss nmos_lvt l=20n nfin=1
Nhi_clear_inv_p hi_clear_n hi_clear vdd vdd pmos_lvt l=20n nfin=1
Nhi_clear_inv_n hi_clear_n hi_clear vss vss nmos_lvt l=20n nfin=1
Nhi_set_buf_p hi_set_buf hi_set_n vdd vdd pmos_lvt l=20n nfin=1
Nhi_set_buf_n hi_set_buf hi_set_n vss vss nmos_lvt l=20n nfin=1
Nhi_clear_buf_p hi_clear_buf hi_clear_n vdd vdd pmos_lvt l=20n nfin=1
Nhi_clear_buf_n hi_clear_buf hi_clear_n vss vss nmos_lvt l=20n nfin=1

* hold hi between samples
Nhi_hold_p hi hi_bar vdd vdd pmos_rvt l=40n nfin=1  ; weak, so the comparator can overwrite it
Nhi_hold_n hi hi_bar vss vss nmos_rvt l=40n nfin=1
Nhi_bar_p hi_bar hi vdd vdd pmos_rvt l=40n nfin=1
Nhi_bar_n hi_bar hi vss vss nmos_rvt l=40n nfin=1
Nhi_write1 hi_bar hi_set_buf enabled vss nmos_lvt l=20n nfin=2
Nhi_write0 hi hi_clear_buf vss vss nmos_lvt l=20n nfin=2
Nhi_force hi_bar en vdd vdd pmos_lvt l=20n nfin=2

* compare vctrl with vlo while clk is low
Nlo_tail lo_tail clk vdd vdd pmos_slvt l=20n nfin=2
Nlo_in_set lo_set_pair vctrl lo_tail vdd pmos_slvt l=20n nfin=2
Nlo_in_clear lo_clear_pair vlo lo_tail vdd pmos_slvt l=20n nfin=2
Nlo_latch_ps lo_set lo_clear lo_set_pair vdd pmos_lvt l=20n nfin=1
Nlo_latch_pc lo_clear lo_set lo_clear_pair vdd pmos_lvt l=20n nfin=1
Nlo_latch_ns lo_set lo_clear vss vss nmos_lvt l=20n nfin=1
Nlo_latch_nc lo_clear lo_set vss vss nmos_lvt l=20n nfin=1
Nlo_reset_s lo_set clk vss vss nmos_lvt l=20n nfin=1
Nlo_reset_c lo_clear clk vss vss nmos_lvt l=20n nfin=1

* buffer the decision
* Equal inverters keep the holder's state off the latch, as for hi.
Nlo_set_inv_p lo_set_n lo_set vdd vdd pmos_lvt l=20n nfin=1
Nlo_set_inv_n lo_set_n lo_set vss vss nmos_lvt l=20n nfin=1
Nlo_clear_inv_p lo_clear_n lo_clear vdd vdd pmos_lvt l=20n nfin=1
Nlo_clear_inv_n lo_clear_n lo_clear vss vss nmos_lvt l=20n nfin=1
Nlo_set_buf_p lo_set_buf lo_set_n vdd vdd pmos_lvt l=20n nfin=1
Nlo_set_buf_n lo_set_buf lo_set_n vss vss nmos_lvt l=20n nfin=1
Nlo_clear_buf_p lo_clear_buf lo_clear_n vdd vdd pmos_lvt l=20n nfin=1
Nlo_clear_buf_n lo_clear_buf lo_clear_n vss vss nmos_lvt l=20n nfin=1

* hold lo between samples
Nlo_hold_p lo lo_bar vdd vdd pmos_rvt l=40n nfin=1  ; weak, so the comparator can overwrite it
Nlo_hold_n lo lo_bar vss vss nmos_rvt l=40n nfin=1
Nlo_bar_p lo_bar lo vdd vdd pmos_rvt l=40n nfin=1
Nlo_bar_n lo_bar lo vss vss nmos_rvt l=40n nfin=1
Nlo_write1 lo_bar lo_set_buf enabled vss nmos_lvt l=20n nfin=2
Nlo_write0 lo lo_clear_buf vss vss nmos_lvt l=20n nfin=2
Nlo_force lo_bar en vdd vdd pmos_lvt l=20n nfin=2

* block writes of 1 while disabled
Nenable enabled en vss vss nmos_lvt l=20n nfin=4

* load local nets
Cwhi_tail hi_tail vss {cwire}
Cwhi_set_pair hi_set_pair vss {cwire}
Cwhi_clear_pair hi_clear_pair vss {cwire}
Cwhi_set hi_set vss {cwire}
Cwhi_clear hi_clear vss {cwire}
Cwhi_bar hi_bar vss {cwire}
Cwhi_set_n hi_set_n vss {cwire}
Cwhi_clear_n hi_clear_n vss {cwire}
Cwhi_set_buf hi_set_buf vss {cwire}
Cwhi_clear_buf hi_clear_buf vss {cwire}
Cwlo_tail lo_tail vss {cwire}
Cwlo_set_pair lo_set_pair vss {cwire}
Cwlo_clear_pair lo_clear_pair vss {cwire}
Cwlo_set lo_set vss {cwire}
Cwlo_clear lo_clear vss {cwire}
Cwlo_bar lo_bar vss {cwire}
Cwlo_set_n lo_set_n vss {cwire}
Cwlo_clear_n lo_clear_n vss {cwire}
Cwlo_set_buf lo_set_buf vss {cwire}
Cwlo_clear_buf lo_clear_buf vss {cwire}
Cwenabled enabled vss {cwire}
.ends
