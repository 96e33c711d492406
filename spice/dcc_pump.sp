* Duty corrector charge pump
.subckt dcc_pump ckp ckn en ibd vcp vcn vdd vss

* take the unit current
* The bias sink on ibd stays on in standby, so a switch in series with the
* diode stops it while en is low.
Ndiode diode diode vdd vdd pmos_rvt l=60n nfin=16
Nstop diode en ibd vss nmos_slvt l=20n nfin=8 ; about 20 mV drop, so the bias's sink keeps its headroom

* gate every mirror from en
* With en low gsrc goes to vdd, which stops the source and both cascode
* biases, so no current reaches vcp or vcn.
Npass gsrc en diode vss nmos_lvt l=20n nfin=1
Nhold gsrc en vdd vdd pmos_lvt l=20n nfin=1

* mirror a reference for the cascode bias
Ncopy nref gsrc vdd vdd pmos_rvt l=60n nfin=4
Nref nref nref vss vss nmos_rvt l=60n nfin=4

* bias the cascodes
Nfeed_p pcasc nref vss vss nmos_rvt l=60n nfin=2
Nbias_p pcasc pcasc vdd vdd pmos_rvt l=80n nfin=1 ; long, to drop pcasc near 0.24 V
Nfeed_n ncasc gsrc vdd vdd pmos_rvt l=60n nfin=2
Nbias_n ncasc ncasc vss vss nmos_rvt l=200n nfin=1 ; long, to lift ncasc near 0.49 V

* source the pump current
* Weak inversion leaves room for a cascode at 0.7 V, which holds (gs + gn)/I
* to 0.18 /V at the typical corner and 0.44 /V at the slow corner, where
* headroom is least.
Nsource stack_p gsrc vdd vdd pmos_rvt l=60n nfin=8
Ncasc_p source pcasc stack_p vdd pmos_rvt l=20n nfin=4 ; short and narrow, for little charge on source

* sink the same through the common-mode pair
* The sink gates are vcp and vcn, so the sink grows with (vcp + vcn)/2 and
* holds it where it matches the source, just below vdd/2. Their sum does not
* move with vcp - vcn to first order. There is no fixed mirrored share, because
* weak-inversion mismatch between it and the source can exceed the rest and
* let the common mode collapse.
Ntrim_p stack_n vcp vss vss nmos_rvt l=40n nfin=5
Ntrim_n stack_n vcn vss vss nmos_rvt l=40n nfin=5
Ncasc_n sink ncasc stack_n vss nmos_rvt l=20n nfin=4 ; short and narrow, for little charge on sink

* steer source and sink between vcp and vcn
* This is the combined charge pump of "1~99% Input Duty 50% Output Duty Cycle
* Corrector", Section II.A and Fig. 2. ckp high sends the source to vcp and the
* sink to vcn, and ckn high the reverse, so the current always has one path
* and source-to-sink mismatch leaves vcp - vcn alone.
Nsource_p vcp ckn source vdd pmos_slvt l=20n nfin=3 ; slvt, for a small drop at mid-supply
Nsource_n vcn ckp source vdd pmos_slvt l=20n nfin=3
Nsink_p vcp ckn sink vss nmos_slvt l=20n nfin=3
Nsink_n vcn ckp sink vss nmos_slvt l=20n nfin=3

Cwdiode diode vss {cwire}
Cwgsrc gsrc vss {cwire}
Cwnref nref vss {cwire}
Cwpcasc pcasc vss {cwire}
Cwncasc ncasc vss {cwire}
Cwstack_p stack_p vss {cwire}
Cwsource source vss {cwire}
Cwstack_n stack_n vss {cwire}
Cwsink sink vss {cwire}
.ends
