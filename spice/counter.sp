* Divide-by-4, 5 or 6 counter
.subckt counter in m5 m6 rst out vdd vss

* Every device is rvt. With lvt the dynamic nodes leaked enough at ff and
* 125 C to lose a count with the counter clocked at 250 MHz.

* mode terms
* The state is a three-bit Johnson count (a, b, c) held as qa = a, qb = not b
* and qc = c, and each flop stores the inverse of its input. The next a is the
* inverse of b (divide by 4), of b or c (5) or of c (6). In divide by 6 the
* term b is gated by not a, so the pair 010 and 101 can't hold a loop.
Npb b qb vdd vdd pmos_rvt l=20n nfin=2
Nnb b qb vss vss nmos_rvt l=20n nfin=2
Npna na6 qa vdd vdd pmos_rvt l=20n nfin=2
Npnm na6 m6 vdd vdd pmos_rvt l=20n nfin=2
Nnna na6 qa k1 vss nmos_rvt l=20n nfin=2
Nnnm k1 m6 vss vss nmos_rvt l=20n nfin=2

* flop A, input stage loads b.na6 + c.(m5 + m6)
Npab p1 b vdd vdd pmos_rvt l=20n nfin=4
Npan p1 na6 vdd vdd pmos_rvt l=20n nfin=4
Npac p2 qc p1 vdd pmos_rvt l=20n nfin=4
Npa5 p3 m5 p1 vdd pmos_rvt l=20n nfin=4
Npa6 p2 m6 p3 vdd pmos_rvt l=20n nfin=4
Npak xa in p2 vdd pmos_rvt l=20n nfin=4
Nnab xa b k2 vss nmos_rvt l=20n nfin=2
Nnan k2 na6 vss vss nmos_rvt l=20n nfin=2
Nnac xa qc k3 vss nmos_rvt l=20n nfin=2
Nna5 k3 m5 vss vss nmos_rvt l=20n nfin=2
Nna6 k3 m6 vss vss nmos_rvt l=20n nfin=2

* flop A, evaluate and output stages
Npay ya in vdd vdd pmos_rvt l=20n nfin=2
Nnay ya xa ea vss nmos_rvt l=20n nfin=2
Nnae ea in vss vss nmos_rvt l=20n nfin=2
Npaq qa ya vdd vdd pmos_rvt l=20n nfin=3
Nnaq qa in oa vss nmos_rvt l=20n nfin=3
Nnaf oa ya vss vss nmos_rvt l=20n nfin=3

* flop B, loads qa
Npb1 pb qa vdd vdd pmos_rvt l=20n nfin=2
Npb2 xb in pb vdd pmos_rvt l=20n nfin=2
Nnb1 xb qa vss vss nmos_rvt l=20n nfin=2
Npby yb in vdd vdd pmos_rvt l=20n nfin=2
Nnby yb xb eb vss nmos_rvt l=20n nfin=2
Nnbe eb in vss vss nmos_rvt l=20n nfin=2
Npbq qb yb vdd vdd pmos_rvt l=20n nfin=2
Nnbq qb in ob vss nmos_rvt l=20n nfin=2
Nnbf ob yb vss vss nmos_rvt l=20n nfin=2

* flop C, loads qb
Npc1 pc qb vdd vdd pmos_rvt l=20n nfin=2
Npc2 xc in pc vdd pmos_rvt l=20n nfin=2
Nnc1 xc qb vss vss nmos_rvt l=20n nfin=2
Npcy yc in vdd vdd pmos_rvt l=20n nfin=2
Nncy yc xc ec vss nmos_rvt l=20n nfin=2
Nnce ec in vss vss nmos_rvt l=20n nfin=2
Npcq qc yc vdd vdd pmos_rvt l=20n nfin=2
Nncq qc in oc vss nmos_rvt l=20n nfin=2
Nncf oc yc vss vss nmos_rvt l=20n nfin=2

* reset to a, b, c = 1, 0, 0
* Pulling ya and yb low sets qa and qb high, and pulling yc high clears qc,
* while in is held high by the prescaler's own reset, so there is no fight.
* From 100 the next rising edge of a comes after 4, 5 or 6 clocks, so the
* first fb edge follows release by exactly N ring cycles in every mode.
Nra ya rst vss vss nmos_rvt l=20n nfin=2
Nrb yb rst vss vss nmos_rvt l=20n nfin=2
Nrstb_p rstb rst vdd vdd pmos_rvt l=20n nfin=1
Nrstb_n rstb rst vss vss nmos_rvt l=20n nfin=1
Nrc yc rstb vdd vdd pmos_rvt l=20n nfin=2
Nrq qc rst vss vss nmos_rvt l=20n nfin=2

* output buffer
Npo1 qab qa vdd vdd pmos_rvt l=20n nfin=2
Nno1 qab qa vss vss nmos_rvt l=20n nfin=2
Npo2 out qab vdd vdd pmos_rvt l=20n nfin=6
Nno2 out qab vss vss nmos_rvt l=20n nfin=6

* wire loads
Cwb b vss {cwire}
Cwna6 na6 vss {cwire}
Cwk1 k1 vss {cwire}
Cwk2 k2 vss {cwire}
Cwk3 k3 vss {cwire}
Cwp1 p1 vss {cwire}
Cwp2 p2 vss {cwire}
Cwp3 p3 vss {cwire}
Cwxa xa vss {cwire}
Cwya ya vss {cwire}
Cwea ea vss {cwire}
Cwqa qa vss {cwire}
Cwoa oa vss {cwire}
Cwpb pb vss {cwire}
Cwxb xb vss {cwire}
Cwyb yb vss {cwire}
Cweb eb vss {cwire}
Cwqb qb vss {cwire}
Cwob ob vss {cwire}
Cwpc pc vss {cwire}
Cwxc xc vss {cwire}
Cwyc yc vss {cwire}
Cwec ec vss {cwire}
Cwqc qc vss {cwire}
Cwoc oc vss {cwire}
Cwqab qab vss {cwire}
Cwrstb rstb vss {cwire}
.ends
