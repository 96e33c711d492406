* Ring oscillator
.subckt ring vctrl b0 b1 b2 b3 b4 b5 en out vdd vss

* stage 1
Np1 n1 n3 vdd vdd pmos_slvt l=90n nfin=144 ; at 115 nm the top band missed 6.0 GHz at ss with this tail
Nn1 n1 n3 tail vss nmos_slvt l=90n nfin=144

* stage 2
Np2 n2 n1 vdd vdd pmos_slvt l=90n nfin=144
Nn2 n2 n1 tail vss nmos_slvt l=90n nfin=144

* stage 3
Np3 n3 n2 vdd vdd pmos_slvt l=90n nfin=144
Nn3 n3 n2 tail vss nmos_slvt l=90n nfin=144

* bank, stage 1
* A set bit opens the PMOS and turns on the NMOS, which ties the lower plate
* to the stage node, so the capacitor carries no charge. Left floating instead,
* the plate would swing above vdd and the switch would conduct backwards, and
* the frequency would drift for nanoseconds after a band change.
Ns10 s10 b0 vdd vdd pmos_slvt l=20n nfin=9 ; RC near 3 ps in every bit
Ns11 s11 b1 vdd vdd pmos_slvt l=20n nfin=18
Ns12 s12 b2 vdd vdd pmos_slvt l=20n nfin=36
Ns13 s13 b3 vdd vdd pmos_slvt l=20n nfin=72
Ns14 s14 b4 vdd vdd pmos_slvt l=20n nfin=144
Ns15 s15 b5 vdd vdd pmos_slvt l=20n nfin=288
Nh10 s10 b0 n1 vss nmos_slvt l=20n nfin=1 ; empties the capacitor in about 20 ps
Nh11 s11 b1 n1 vss nmos_slvt l=20n nfin=2
Nh12 s12 b2 n1 vss nmos_slvt l=20n nfin=4
Nh13 s13 b3 n1 vss nmos_slvt l=20n nfin=8
Nh14 s14 b4 n1 vss nmos_slvt l=20n nfin=16
Nh15 s15 b5 n1 vss nmos_slvt l=20n nfin=32
Cb10 n1 s10 {3.1f*cscale}
Cb11 n1 s11 {6.2f*cscale}
Cb12 n1 s12 {12.4f*cscale}
Cb13 n1 s13 {24.8f*cscale}
Cb14 n1 s14 {49.6f*cscale}
Cb15 n1 s15 {99.2f*cscale}

* bank, stage 2
Ns20 s20 b0 vdd vdd pmos_slvt l=20n nfin=9
Ns21 s21 b1 vdd vdd pmos_slvt l=20n nfin=18
Ns22 s22 b2 vdd vdd pmos_slvt l=20n nfin=36
Ns23 s23 b3 vdd vdd pmos_slvt l=20n nfin=72
Ns24 s24 b4 vdd vdd pmos_slvt l=20n nfin=144
Ns25 s25 b5 vdd vdd pmos_slvt l=20n nfin=288
Nh20 s20 b0 n2 vss nmos_slvt l=20n nfin=1
Nh21 s21 b1 n2 vss nmos_slvt l=20n nfin=2
Nh22 s22 b2 n2 vss nmos_slvt l=20n nfin=4
Nh23 s23 b3 n2 vss nmos_slvt l=20n nfin=8
Nh24 s24 b4 n2 vss nmos_slvt l=20n nfin=16
Nh25 s25 b5 n2 vss nmos_slvt l=20n nfin=32
Cb20 n2 s20 {3.1f*cscale}
Cb21 n2 s21 {6.2f*cscale}
Cb22 n2 s22 {12.4f*cscale}
Cb23 n2 s23 {24.8f*cscale}
Cb24 n2 s24 {49.6f*cscale}
Cb25 n2 s25 {99.2f*cscale}

* bank, stage 3
Ns30 s30 b0 vdd vdd pmos_slvt l=20n nfin=9
Ns31 s31 b1 vdd vdd pmos_slvt l=20n nfin=18
Ns32 s32 b2 vdd vdd pmos_slvt l=20n nfin=36
Ns33 s33 b3 vdd vdd pmos_slvt l=20n nfin=72
Ns34 s34 b4 vdd vdd pmos_slvt l=20n nfin=144
Ns35 s35 b5 vdd vdd pmos_slvt l=20n nfin=288
Nh30 s30 b0 n3 vss nmos_slvt l=20n nfin=1
Nh31 s31 b1 n3 vss nmos_slvt l=20n nfin=2
Nh32 s32 b2 n3 vss nmos_slvt l=20n nfin=4
Nh33 s33 b3 n3 vss nmos_slvt l=20n nfin=8
Nh34 s34 b4 n3 vss nmos_slvt l=20n nfin=16
Nh35 s35 b5 n3 vss nmos_slvt l=20n nfin=32
Cb30 n3 s30 {3.1f*cscale}
Cb31 n3 s31 {6.2f*cscale}
Cb32 n3 s32 {12.4f*cscale}
Cb33 n3 s33 {24.8f*cscale}
Cb34 n3 s34 {49.6f*cscale}
Cb35 n3 s35 {99.2f*cscale}

* tail current, linear in vctrl
* The degenerated vctrl branch and the fixed branch add in one PMOS diode, and
* the sum is mirrored into a single tail device that stays saturated, so the
* tail current follows vctrl across the whole window. With the vctrl device
* itself as the tail, the curves flattened at the top of the window.
Nvi pd vctrl vdeg vss nmos_slvt l=60n nfin=256 ; wide, so that Rvi sets the slope
Rvi vdeg vcs {2.5k*rscale} ; tail slope, 5/Rvi
Nfx pd en vfx vss nmos_lvt l=20n nfin=16 ; switched by en, its Vgs and Rfx set the fixed share
Rfx vfx vcs {2.5k*rscale} ; a smaller fixed share widens each band, for over 3% overlap at ss
Nen vcs en vss vss nmos_lvt l=20n nfin=1152 ; series switch, wide to drop little

* mirror into the tail
Npd pd pd vdd vdd pmos_slvt l=60n nfin=128 ; low Vsg keeps Nvi and Nfx saturated at vhi at ss
Npo nd pd vdd vdd pmos_slvt l=60n nfin=128
Nnd nd nd vss vss nmos_lvt l=60n nfin=48 ; ratio 5, so the reference's noise reaches the tail at 5, not 20
Ntail tail nd vss vss nmos_lvt l=60n nfin=240 ; wide, for a low Vdsat
Ctail tail vss {1.5p*cscale} ; holds the tail steady over the cycle

* hold the tail off with en low
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1
Noff nd enb vss vss nmos_lvt l=20n nfin=2

* park n3 high while disabled
Npark n3 en vdd vdd pmos_lvt l=20n nfin=2

* output buffer
Nb1p buf n3 vdd vdd pmos_lvt l=20n nfin=8
Nb1n buf n3 vss vss nmos_lvt l=20n nfin=8
Nb2p out buf vdd vdd pmos_lvt l=20n nfin=16
Nb2n out buf vss vss nmos_lvt l=20n nfin=16

* wire loads
Cwn1 n1 vss {cwire}
Cwn2 n2 vss {cwire}
Cwn3 n3 vss {cwire}
Cwtail tail vss {cwire}
Cwvcs vcs vss {cwire}
Cwpd pd vss {cwire}
Cwnd nd vss {cwire}
Cwdeg vdeg vss {cwire}
Cwfx vfx vss {cwire}
Cwenb enb vss {cwire}
Cwbuf buf vss {cwire}
Cws10 s10 vss {cwire}
Cws11 s11 vss {cwire}
Cws12 s12 vss {cwire}
Cws13 s13 vss {cwire}
Cws14 s14 vss {cwire}
Cws15 s15 vss {cwire}
Cws20 s20 vss {cwire}
Cws21 s21 vss {cwire}
Cws22 s22 vss {cwire}
Cws23 s23 vss {cwire}
Cws24 s24 vss {cwire}
Cws25 s25 vss {cwire}
Cws30 s30 vss {cwire}
Cws31 s31 vss {cwire}
Cws32 s32 vss {cwire}
Cws33 s33 vss {cwire}
Cws34 s34 vss {cwire}
Cws35 s35 vss {cwire}
.ends
