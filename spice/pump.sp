* Charge pump
.subckt pump up upb dn dnb m5 m6 en preset vmid ibn vctrl vdd vss

* mirror the unit current
* m5 and m6 add no cells. Icp is the same at every N, because the ring's Kvco/f hardly
* changes with the band, so Icp*Kvco/N then keeps out the 1.5 to 1 ratio of the targets.
Ndiode ibn ibn diode_source vdd pmos_lvt l=20n nfin=8  ; 2.5 uA per fin
Nbase up_common ibn base_source vdd pmos_lvt l=20n nfin=40  ; five unit cells at every N
Rdiode diode_supply diode_source {4.4k*rscale}  ; 10% high, trims the cells up for their lower Vds
Rbase base_supply base_source {0.8k*rscale}  ; 80 mV, as every cell
Cibn ibn vdd {100f*cscale}

* stop the source cells at their supply
* The cells are opened above their resistors while ibn stays biased, because the bias runs
* through the diode in standby. A cell's gate then stays where it was, and the source is
* back within a nanosecond of wake. Each switch has one fin per 1.25 uA, as the diode's
* always-on copy, so their drops match at about 10 mV, taken from the cells' headroom.
Non_diode diode_supply vss vdd vdd pmos_lvt l=20n nfin=16
Non_base base_supply enb vdd vdd pmos_lvt l=20n nfin=80

* steer both currents
Nup_out vctrl upb up_common vdd pmos_slvt l=20n nfin=16
Nup_replica replica up up_common vdd pmos_slvt l=20n nfin=16
Ndown_out vctrl dn down_common vss nmos_slvt l=20n nfin=8  ; 16 fins raise Icp by 1 to 2%
Ndown_replica replica dnb down_common vss nmos_slvt l=20n nfin=8

* servo the sink to the source
* The amplifier sets the sink gate to hold the replica node at vctrl while both currents pass
* through it, which makes the sink equal the source at the control voltage whatever the mirror
* mismatch. The loop is slow and the sink gate holds its value through the short pulses in lock.
Nsink down_common sink sink_source vss nmos_slvt l=20n nfin=48  ; at vlo 125 C 24 fins need a gate above the servo's output range
Nsink_on sink_source en vss vss nmos_slvt l=20n nfin=64  ; 10 mV, leaves the sink 74 mV or more at vlo

* repeat the amplifier devices
* Each pair and mirror device is eight equal instances. The replica node sits at vctrl plus
* the amplifier's input offset, and the sink current follows that offset, most steeply at the
* window ends. Eight threshold draws average to about a third of one.
Namp_replica1 mirror replica tail vdd pmos_slvt l=20n nfin=2  ; weak inversion at the tail's 3 to 11 uA
Namp_replica2 mirror replica tail vdd pmos_slvt l=20n nfin=2
Namp_replica3 mirror replica tail vdd pmos_slvt l=20n nfin=2
Namp_replica4 mirror replica tail vdd pmos_slvt l=20n nfin=2
Namp_replica5 mirror replica tail vdd pmos_slvt l=20n nfin=2
Namp_replica6 mirror replica tail vdd pmos_slvt l=20n nfin=2
Namp_replica7 mirror replica tail vdd pmos_slvt l=20n nfin=2
Namp_replica8 mirror replica tail vdd pmos_slvt l=20n nfin=2
Namp_vctrl1 servo vctrl tail vdd pmos_slvt l=20n nfin=2
Namp_vctrl2 servo vctrl tail vdd pmos_slvt l=20n nfin=2
Namp_vctrl3 servo vctrl tail vdd pmos_slvt l=20n nfin=2
Namp_vctrl4 servo vctrl tail vdd pmos_slvt l=20n nfin=2
Namp_vctrl5 servo vctrl tail vdd pmos_slvt l=20n nfin=2
Namp_vctrl6 servo vctrl tail vdd pmos_slvt l=20n nfin=2
Namp_vctrl7 servo vctrl tail vdd pmos_slvt l=20n nfin=2
Namp_vctrl8 servo vctrl tail vdd pmos_slvt l=20n nfin=2
Nmirror1 mirror mirror vss vss nmos_lvt l=20n nfin=1  ; gate 0.16 to 0.2 V, under the sink gate
Nmirror2 mirror mirror vss vss nmos_lvt l=20n nfin=1
Nmirror3 mirror mirror vss vss nmos_lvt l=20n nfin=1
Nmirror4 mirror mirror vss vss nmos_lvt l=20n nfin=1
Nmirror5 mirror mirror vss vss nmos_lvt l=20n nfin=1
Nmirror6 mirror mirror vss vss nmos_lvt l=20n nfin=1
Nmirror7 mirror mirror vss vss nmos_lvt l=20n nfin=1
Nmirror8 mirror mirror vss vss nmos_lvt l=20n nfin=1
Nmirror_out1 servo mirror vss vss nmos_lvt l=20n nfin=1
Nmirror_out2 servo mirror vss vss nmos_lvt l=20n nfin=1
Nmirror_out3 servo mirror vss vss nmos_lvt l=20n nfin=1
Nmirror_out4 servo mirror vss vss nmos_lvt l=20n nfin=1
Nmirror_out5 servo mirror vss vss nmos_lvt l=20n nfin=1
Nmirror_out6 servo mirror vss vss nmos_lvt l=20n nfin=1
Nmirror_out7 servo mirror vss vss nmos_lvt l=20n nfin=1
Nmirror_out8 servo mirror vss vss nmos_lvt l=20n nfin=1
Rtail vdd tail {50k*rscale}
Csink sink vss {2p*cscale}  ; dominant pole of the replica loop
Creplica replica vss {0.5p*cscale}

* hold the servo while en is low
* A servo left running with both currents stopped drives the sink gate to 0 V, and after wake
* it takes 100 to 200 ns to slew back. So the sink is opened at its source, the sink gate is
* cut from the amplifier and driven by the standby copy below, and the replica node is parked
* at vctrl, so the loop wakes near where it stopped.
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=4  ; also drives the supply switches
Nenb_n enb en vss vss nmos_lvt l=20n nfin=4
Nhold_n servo hold sink vss nmos_lvt l=20n nfin=1
Nhold_p servo holdb sink vdd pmos_lvt l=20n nfin=1
Npark_n replica enb vctrl vss nmos_lvt l=20n nfin=1
Npark_p replica en vctrl vdd pmos_lvt l=20n nfin=1

* drive the sink gate in standby
* Csink alone cannot hold the gate through a standby of seconds, since at 125 C about 2 pA
* moves it 1 mV in 1.25 ms. So while en is low a copy of the source and sink at 1/8 of the
* source's fins, with the same degeneration and switches, runs as a diode on the sink gate and
* holds it where the sink passes the source current. The servo trims only the copy's error
* after wake. The copy draws about 11 uA in standby and nothing while en is high.
* The copy's sink runs at its gate voltage, below the sink's drain, and its source across
* a larger drop than the cells, and both raise its gate. Rcopy is set 13% above 8 cells'
* 6.4k to cut the copy's current by about 9%, which puts the gate within 0.1 mV of where the
* servo leaves it at ss 125 C. At 6.4k the gate is held 4 mV high and the servo needs 68 ns
* after wake to trim it.
Ncopy_on copy_supply en vdd vdd pmos_lvt l=20n nfin=10
Rcopy copy_supply copy_source {7.25k*rscale}  ; trimmed, as above
Ncopy_source copy ibn copy_source vdd pmos_lvt l=20n nfin=5
Ncopy_sink copy copy copy_sink_source vss nmos_slvt l=20n nfin=6  ; 1/8 of the sink
Ncopy_sink_on copy_sink_source enb vss vss nmos_slvt l=20n nfin=8  ; 1/8 of sink_on
Ntie_n sink enb copy vss nmos_lvt l=20n nfin=1
Ntie_p sink en copy vdd pmos_lvt l=20n nfin=1

* reconnect the amplifier late
* The amplifier is cut off at once when en falls but joined again only about 28 ns after en
* rises, so that the replica node's wake transient, as the park opens and the cells' supply
* nodes recharge, does not reach the sink gate.
Rwake en wake {800k*rscale}
Cwake wake vss {50f*cscale}
Nwake_clear wake enb vss vss nmos_lvt l=20n nfin=4
Nholdb_p holdb wake vdd vdd pmos_lvt l=20n nfin=1
Nholdb_n holdb wake vss vss nmos_lvt l=20n nfin=1
Nhold_p2 hold holdb vdd vdd pmos_lvt l=20n nfin=1
Nhold_n2 hold holdb vss vss nmos_lvt l=20n nfin=1

* preset vctrl to vmid
Npreset_n vctrl preset vmid vss nmos_slvt l=20n nfin=8
Npreset_p vctrl presetb vmid vdd pmos_slvt l=20n nfin=8
Npresetb_p presetb preset vdd vdd pmos_lvt l=20n nfin=1
Npresetb_n presetb preset vss vss nmos_lvt l=20n nfin=1

* load local nets
Cwdiode_source diode_source vss {cwire}
Cwbase_source base_source vss {cwire}
Cwdiode_supply diode_supply vss {cwire}
Cwbase_supply base_supply vss {cwire}
Cwup_common up_common vss {cwire}
Cwdown_common down_common vss {cwire}
Cwreplica replica vss {cwire}
Cwsink sink vss {cwire}
Cwsink_source sink_source vss {cwire}
Cwservo servo vss {cwire}
Cwenb enb vss {cwire}
Cwwake wake vss {cwire}
Cwhold hold vss {cwire}
Cwholdb holdb vss {cwire}
Cwmirror mirror vss {cwire}
Cwtail tail vss {cwire}
Cwpresetb presetb vss {cwire}
Cwcopy copy vss {cwire}
Cwcopy_supply copy_supply vss {cwire}
Cwcopy_source copy_source vss {cwire}
Cwcopy_sink_source copy_sink_source vss {cwire}
.ends
