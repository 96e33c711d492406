# Loop gain over the measured tuning curves

The loop gain Icp·Kvco/N, taken at the vctrl where each band holds its target, is budgeted at 3.5 to 1 over corners, bands, N, window position and Icp mismatch (×0.85 and ×1.15). With R and C each at ×0.8 and ×1.2 (R·C products from ×0.64 to ×1.44), that spread must keep the closed-loop bandwidth within 5 to 25 MHz and the phase margin at 50° or more, and the phase error must return under 10 ps within 1 µs of a band step.

Two changes hold the budget. The ring's tail current is linear in vctrl, so Kvco/f changes little with the band or with the position in the window. And Icp is 100 µA at every N, so the loop gain is Icp·f_ref·(Kvco/f) and no longer carries the 1.5 to 1 ratio between the 4.0 and 6.0 GHz targets. A band that holds its target with Kvco/f of 0.6 /V then has a loop gain of 100 µA × 250 MHz × 0.6 /V, or 15 µA·GHz/V.

## Ring tail

The degenerated vctrl branch (Nvi and Rvi) and the fixed branch (Nfx and Rfx) add their currents in the PMOS diode Npd. Npo mirrors the sum 1:1 into the NMOS diode Nnd, and Nnd mirrors it into Ntail, a single device that stays saturated, at a ratio of 5. The tail current is therefore about 5·[(vctrl − Vgs)/Rvi + (vdd − Vgs)/Rfx], and Kvco/f is about 1/(Rvi·Ifx + vctrl − Vgs), reduced where the stages' own speed limits the ring. Because Rvi, Rfx, the filter and the bias that sets Icp are resistors of one kind, R·Icp and Rvi·Ifx hold over the resistor spread.

| Device | Size | Reason |
|---|---|---|
| Np1 to Np3, Nn1 to Nn3 | slvt, l = 90 nm, 144 fins | At 115 nm the top band missed 6.0 GHz at ss with this tail (5.84 GHz at vhi) |
| Nvi | slvt, l = 60 nm, 256 fins | Wide, so that Rvi sets the slope |
| Rvi | 2.5 kΩ | Tail slope, 5/Rvi |
| Nfx | lvt, l = 20 nm, 16 fins | Switched by en. Its Vgs and Rfx set the fixed share |
| Rfx | 2.5 kΩ | A small fixed share widens each band. At the ratio-20 tail's equivalent of 1.875 kΩ (7.5 kΩ there) the bands that hold 6.0 GHz at ss overlapped by less than 3% |
| Nen | lvt, l = 20 nm, 1152 fins | Series switch at the foot of both branches, wide so that it drops little |
| Npd, Npo | slvt, l = 60 nm, 128 fins | A low Vsg keeps Nvi and Nfx saturated at vhi at ss |
| Nnd | lvt, l = 60 nm, 48 fins | Sets the ratio of 5 into Ntail, which sets the reference's noise at the tail (next section) |
| Ntail | lvt, l = 60 nm, 240 fins | Wide for a low Vdsat |
| Ctail | 1.5 pF | Holds the tail steady over the cycle |
| Noff, Nenb_p, Nenb_n | lvt, 2, 1 and 1 fins | Hold the tail off while en is low |

The bank, the park device and the output buffer are as before. The ring's ports and the band code are unchanged.

### Tail noise

The jitter row allows 4 ps rms from 10 kHz to 100 MHz at 6.0 GHz. The tail is sized so that the complete estimate (ring, output path, dividers, pump, filter and reference) keeps a quarter of margin, 3.0 ps or less at tt, ss and ff, which leaves the ring and the loop about 2.5 ps beside the output path and the dividers. The same change must keep every ring row met at −40, 25 and 125 °C at every corner, with the least overlap at ss 125 °C no lower than the 3.44% of the ring bench with a ratio of 20. The supply power at tt must stay at or under 2 mW, and no pole may enter the tuning path below 250 MHz, ten times the greatest loop bandwidth, or the phase margin falls.

With a mirror ratio of 20 the noise of Rvi, Rfx, Npd, Npo, Nnd and Nvi reached the tail current multiplied by 20, behind a pole at Ntail's gate in the low GHz. It acts on the ring through the mean term of the impulse sensitivity, which converts noise near DC, and it was 97.5, 91.8 and 98.5% of the ring's noise at tt, ss and ff. A filter at Ntail's gate with its pole above 250 MHz would do nothing in the band, so the ratio was lowered instead. Every device of the reference is four times its ratio-20 size, in fins, or a quarter, in ohms (Nvi, Rvi, Nfx, Rfx, Nen, Npd, Npo and Nnd), and Ntail and Ctail are kept. Each reference device then carries four times the current at the same current density, so its node voltages, the tail current and the slope against vctrl stay as they were. Each device's noise current grows four times in power while the mirror's gain to the tail falls from 20 to 5, sixteen times in power, so the reference's noise at the tail falls by a factor of four in power. Nnd's larger transconductance also moves the pole at Ntail's gate up by about three times, and nothing is added in the tuning path.

The tail's noise current below is read at the held tail node of the noise budget's ring deck: the ring frozen at the budget's twelve bias points of the cycle, at the band and vctrl the budget found, with .noise into the source that holds the tail (power mean over the points, schematic). The reference's fall is its density at 100 MHz against that at 6.0 GHz, and the pole is the first-order pole that gives the same fall. Each figure was printed by `python3 benches/ring_tail.py noise --folder FOLDER` on the folders of the budget runs named in the next table.

| Corner | Ratio | Tail noise current at 10 kHz, 1 MHz and 10 MHz (pA/√Hz) | Tail mirror's share at 1 MHz | Reference's fall, and pole |
|---|---|---|---|---|
| tt | 20 | 352, 90.3, 84.3 | 96.6% | 2.82, 4.45 GHz |
| tt | 5 | 192, 48.7, 45.4 | 88.4% | 1.19, 13.7 GHz |
| ss | 20 | 282, 73.2, 68.5 | 95.6% | 3.75, 3.62 GHz |
| ss | 5 | 155, 40.5, 37.9 | 85.4% | 1.30, 11.0 GHz |
| ff | 20 | 410, 106.0, 99.0 | 97.1% | 2.29, 5.29 GHz |
| ff | 5 | 223, 56.5, 52.7 | 90.0% | 1.13, 16.6 GHz |

In the band the tail's noise power falls by 3.3 to 3.5 times, a little under four because Ntail's own noise and the stages' are kept. The estimates of jitter at 6.0 GHz below come from the noise budget on this branch, whose sensitivity harmonics each take the density near them (`RECOLO_CORNER=CORNER python3 model/noise_budget.py --folder FOLDER --no-plot`). The ratio-20 runs are of commit ca28719 and the ratio-5 runs of commit 8d470d5, whose ring has the devices of the present `spice/ring.sp`. They are estimates from simulated sensitivities and device noise, because ngspice has no periodic noise analysis and its devices are silent in transient, and they leave out the output path and the dividers' edges.

| Corner | Ratio | Jitter (ring alone) | Tail mirror's share of the ring | Band, vctrl, gain the budget found | Bandwidth |
|---|---|---|---|---|---|
| tt | 20 | 3.91 ps (3.88 ps) | 97.5% | 51, 313.3 mV, 5.09 GHz/V | 13.5 MHz |
| tt | 5 | 2.10 ps (2.04 ps) | 91.2% | 51, 313.3 mV, 5.32 GHz/V | 14.2 MHz |
| ss | 20 | 3.39 ps (3.34 ps) | 91.8% | 58, 308.5 mV, 4.82 GHz/V | 12.0 MHz |
| ss | 5 | 1.85 ps (1.72 ps) | 75.9% | 58, 310.5 mV, 6.43 GHz/V | 16.9 MHz |
| ff | 20 | 3.58 ps (3.56 ps) | 98.5% | 37, 329.7 mV, 5.40 GHz/V | 15.4 MHz |
| ff | 5 | 1.89 ps (1.85 ps) | 94.3% | 37, 329.8 mV, 5.40 GHz/V | 15.3 MHz |

The gains that the budget found at tt and ss are not the ring's. The budget takes them from `benches/ring_tuning.py` (vctrl_for), whose first point is read 1.4 ns after the ring's enable, while the tail is still settling (next section but one), so that point reads low and the parabola's slope high. The error is larger on the ratio-5 ring, and a higher gain in the budget's loop widens its bandwidth and lowers the ring's share after the loop. The budget was therefore run again at the band, vctrl and gain of tuning decks given 8 ns to settle before each point (`RECOLO_CORNER=CORNER python3 benches/ring_tail.py budget --settle=8e-9 --folder FOLDER`, commit bb10b85, whose ring is the ratio-5 one, and the same commit with `spice/ring.sp` of commit ca28719 for ratio 20; estimates as above). At ss on the ratio-5 ring that run stopped in the budget's kick deck with "timestep too small" at vcon#branch, at 300.75 mV. The ss figure is therefore from the same deck at 300.8 mV, the ratio-20 ring's settled vctrl (`RECOLO_CORNER=ss python3 benches/ring_tail.py budget --code=58 --vctrl=0.3008 --gain=3.10026e9 --folder FOLDER`, commit d57001b).

| Corner | Ratio | Jitter (ring alone) | Tail mirror's share of the ring | Band, vctrl, gain | Bandwidth |
|---|---|---|---|---|---|
| tt | 20 | 4.05 ps (4.03 ps) | 97.4% | 51, 312.1 mV, 4.68 GHz/V | 12.3 MHz |
| tt | 5 | 2.19 ps (2.14 ps) | 91.2% | 51, 312.1 mV, 4.68 GHz/V | 12.3 MHz |
| ss | 20 | 4.11 ps (4.08 ps) | 92.4% | 58, 300.8 mV, 3.10 GHz/V | 7.4 MHz |
| ss | 5 | 2.39 ps (2.35 ps) | 76.9% | 58, 300.8 mV, 3.10 GHz/V | 7.4 MHz |
| ff | 20 | 3.56 ps (3.53 ps) | 98.5% | 37, 329.6 mV, 5.41 GHz/V | 15.4 MHz |
| ff | 5 | 1.90 ps (1.86 ps) | 94.5% | 37, 329.6 mV, 5.40 GHz/V | 15.4 MHz |

At the settled gains the ratio-20 tail was over the 4 ps limit at tt and ss. The ratio-5 tail gives 2.19, 2.39 and 1.90 ps, with the ring's own part at 2.35 ps or less at every corner, which leaves at least 1.8 ps (at ss) for the output path and the dividers inside 3.0 ps. In the CI run of commit 0358add the model bench's budget (estimates) gives the ring's jitter power as the tail's reference (the mirror less Ntail) 84.5, 68.7 and 88.5%, Ntail 6.9, 8.3 and 6.0%, the stages 7.7, 22.0 and 4.9% and the en and band-bit drivers the rest, at tt, ss and ff. The reference still carries most of it, and a further cut of the ratio would lower it roughly in proportion, for more reference current.

### Tuning at 6.0 GHz

The band code, the vctrl that holds 6.0 GHz and the gain there come from band_for and vctrl_for of `benches/ring_tuning.py`, as the noise budget calls them, in decks given 8 ns to settle before each point (`RECOLO_CORNER=CORNER python3 benches/ring_tail.py tuning --settle=8e-9 --folder FOLDER`, commit 5537848, with `--ring` naming the ring of commit ca28719 for ratio 20, schematic). The budget's band is listed first and the other bands within three codes that hold 6.0 GHz inside the window after it.

| Corner | Band | vctrl at ratio 20 and 5 (mV) | Gain at ratio 20 and 5 (GHz/V) |
|---|---|---|---|
| tt | 51 | 312.08, 312.10 | 4.681, 4.683 |
| tt | 49, 50, 52, 53 | 396.6, 351.9, 270.0, 232.2 at both | 3.835 to 5.148 at ratio 20, 3.837 to 5.149 at ratio 5 |
| ss | 58 | 300.78, 300.75 | 3.104, 3.100 |
| ss | 59 | 215.1 at both | 3.798, 3.799 |
| ff | 37 | 329.60, 329.62 | 5.409, 5.404 |
| ff | 34, 35, 36, 38, 39, 40 | 390.4 to 267.7 at both, within 0.1 mV | 4.893 to 5.758 at ratio 20, 4.894 to 5.759 at ratio 5 |

Every vctrl agrees within 0.1 mV and every gain within 0.15%, so the loop gain stays where the tables below put it. The settled gains are the tables' own (ss 3.10 to 3.79 GHz/V at codes 58 and 59).

### Settling

`RECOLO_CORNER=CORNER python3 benches/ring_tail.py settling --code=CODE --folder FOLDER` (commit 5537848, with `--ring` for ratio 20, schematic) holds vctrl at the budget's value through the tuning deck's 20 Ω and 1.36 pF, raises en at 0.3 ns, steps the band by 32 codes at 24 ns and back at 40 ns, and reads the frequency over groups of six cycles against its mean over the last 4 ns of each span. The ring has a supply of its own in this deck, and its power is read over the same 4 ns at the 6.0 GHz band.

| Corner | Ratio | Error 1.4 ns after en | Within 0.1% and 0.03% after en | After the step down by 32 codes | After the step back | Ring supply power |
|---|---|---|---|---|---|---|
| tt | 20 | −0.67% | 2.02, 2.36 ns | 2.25, 2.59 ns | 1.34, 1.68 ns | 0.658 mW |
| tt | 5 | −0.93% | 2.05, 2.55 ns | 2.31, 2.65 ns | 1.21, 1.54 ns | 0.845 mW |
| ss | 20 | −0.93% | 2.32, 2.82 ns | 3.05, 3.50 ns | 1.17, 1.17 ns | 0.490 mW |
| ss | 5 | −1.70% | 2.68, 3.18 ns | 3.06, 3.51 ns | 1.16, 1.16 ns | 0.641 mW |
| ff | 20 | −0.11% | 1.57, 1.74 ns | 1.64, 1.64 ns | 1.03, 1.19 ns | 0.933 mW |
| ff | 5 | −0.13% | 1.60, 1.76 ns | 1.41, 1.67 ns | 0.88, 1.05 ns | 1.192 mW |

The ratio-5 tail settles within 0.03% by 3.2 ns after the enable and 3.5 ns after a band step at every corner, and within 0.01% by 4 ns, so every ring measurement must be read at least 4 ns after the enable and after each band step. At the slow end of the step a group of six cycles lasts 2.7 ns at ss, so the times after the step down are read at the middle of groups that long. The ring takes 0.15 to 0.26 mW more, and with the loop bench's 1.07 mW at tt the supply power comes to about 1.26 mW at tt, against 2 mW (the loop bench was not run on this ring).

### Ring rows

The ring bench ran at every corner and temperature on commit d57001b (`signoff sim signoff/recolo.toml ring --corner tt,ss,ff --at temp=-40,25,125 --out FOLDER -j 2`, schematic, four seeds at the window's measured trip points). The ratio-20 figures are from the CI run of commit 4c67bd6, on the same bench and the ring of commit ca28719. Each cell gives −40, 25 and 125 °C.

| Row | Corner | Ratio 20 | Ratio 5 | Limit |
|---|---|---|---|---|
| range_low (GHz) | tt | 2.05, 2.08, 2.12 | 2.05, 2.07, 2.11 | at most 4.0 |
| range_low (GHz) | ss | 1.31, 1.34, 1.39 | 1.31, 1.34, 1.39 | at most 4.0 |
| range_low (GHz) | ff | 3.22, 3.22, 3.23 | 3.22, 3.21, 3.23 | at most 4.0 |
| range_high (GHz) | tt | 10.69, 10.05, 9.23 | 10.68, 10.04, 9.24 | at least 6.0 |
| range_high (GHz) | ss | 9.35, 8.80, 8.15 | 9.35, 8.79, 8.15 | at least 6.0 |
| range_high (GHz) | ff | 11.88, 11.11, 10.16 | 11.89, 11.11, 10.15 | at least 6.0 |
| band_overlap (%) | tt | 15.43, 11.10, 6.16 | 15.42, 11.08, 6.16 | at least 3 |
| band_overlap (%) | ss | 13.70, 9.43, 3.44 | 13.69, 9.34, 3.54 | at least 3 |
| band_overlap (%) | ff | 16.64, 12.71, 7.51 | 16.64, 12.74, 7.56 | at least 3 |

Every row is met, and the least overlap at ss 125 °C is 3.54%, against 3.44%. The supply sensitivity near 6.0 GHz at 25 °C reads 81, 97 and 69 MHz per 10 mV at tt, ss and ff (83, 101 and 70 before). The bench took 2.0 to 4.8 CPU minutes a point.

The ring tables and the spread in the sections below were taken again on the ratio-5 tail, with every point read 4 ns or more after the enable and after its own step. The loop runs were taken in the CI run named in the README.

## Charge pump and filter

The pump's base cells give 100 µA (five unit cells) at every N. The m5 and m6 inputs no longer add cells to the pump, and they still set the counter's modulus.

The spread below takes the present filter, R1 2.55 kΩ, C1 37 pF and C2 1.36 pF. For the measured spread `benches/loop_gain.py TABLES --derive` places R1 2.61 kΩ, C1 51.1 pF and C2 1.41 pF. It gives 56.5° against 53.6° of least margin, but settles 49% slower after a band step (867 ns against 580 ns) and needs 37% more capacitance. Both hold every row, and the present filter was kept for its settling and area.

## Ring tables

Every figure on this page comes from ring tables taken on the schematic netlists in ngspice 45, with the ring loaded by the prescaler, counter and dcc_input as in the loop. `benches/ring_tables.py` steps every listed band code inside one transient at each vctrl point, and writes the table with its corner, temperature, ring netlist and step in the header. The points run from 0.25 to 0.65 vdd, past both window thresholds (0.30 and 0.60 vdd), so that the spline through each code has a knot outside each threshold. The codes are those within reach of 4.0, 5.0 and 6.0 GHz at each corner, with their neighbours, plus code 0 and, at tt and ss, code 63.

| File | Ring | Corner | Codes | Largest step | CPU minutes |
|---|---|---|---|---|---|
| `doc/ring_tables_tt.txt` | as built | tt, 0.70 V, 25 °C | 0, 31 to 54, 63 | 2 ps | 16.8 |
| `doc/ring_tables_ss.txt` | as built | ss, 0.665 V, 125 °C | 0, 44 to 63 | 2 ps | 12.9 |
| `doc/ring_tables_ff.txt` | as built | ff, 0.735 V, -40 °C | 0 to 44 | 2 ps | 30.1 |
| `doc/ring_tables_ss_cold_ends.txt` | as built | ss, -40 °C, vlo and vhi only | 0, 63 | 2 ps | about 0.5 |
| `doc/ring_tables_ff_hot_ends.txt` | as built | ff, 125 °C, vlo and vhi only | 0, 44 | 2 ps | 0.5 |
| `doc/ring_tables_fixed_tail_*.txt` | before the change | tt, ss, ff | see headers | 2 ps (ff 1 ps) | 9, 9.3, 34.6 |
| `doc/ring_tables_candidate_*.txt` | candidate | tt, ss, and a 1 ps check at ff | see headers | 2 ps, 1 ps | 8.7, 7.3, 2.8 |
| `doc/ring_tables_headroom_*.txt` | headroom step | tt, ss, ff | see headers | 2 ps | about 9, 10.5, 19.0 |

The tables as built were taken on the ring of `spice/ring.sp` (blob fc7339ebce, mirror ratio 5) with `benches/ring_tables.py` of commits 867d998 to a3df236, which read every point 4 ns or more after its step and differ only in how closely the two halves of a point's cycles must agree. Against the earlier ratio-20 tables, read 0.5 ns after each step (1 ns at tt), the odd codes agree within 0.01%, and codes reached by a step of several bits read up to 0.63% higher (ss code 48, five bits from code 47), because those earlier reads had not settled.

Each table was made by a command of this form:

```
RECOLO_CORNER=ss python3 benches/ring_tables.py doc/ring_tables_ss.txt --ring RING \
    --codes 0,44,45,...,63 --shares 0.25,0.30,0.40,0.50,0.60,0.65 --step 2e-12 --temp 125
```

The earlier rings differ from `spice/ring.sp` in these devices alone (the as-built row before the ratio-5 change, whose reference devices are listed under Ring tail):

| Ring | Stages | Npd, Npo | Nnd, Ntail | Rfx |
|---|---|---|---|---|
| Before the change | l = 115 nm | none (Nfix, 37 fins, and Nvc, 144 fins, share the tail node) | none | none |
| Candidate | l = 90 nm | lvt, 16 fins | 8 and 160 fins | 7.5 kΩ |
| Headroom step | l = 90 nm | slvt, 32 fins | 12 and 240 fins | 7.5 kΩ |
| As built | l = 90 nm | slvt, 32 fins | 12 and 240 fins | 10 kΩ |

A largest step of 2 ps gives at least 50 steps a cycle up to 10 GHz. Against 1 ps on the candidate at ff -40 °C (codes 0, 20 and 40, `doc/ring_tables_candidate_ff_1ps.txt`), the 2 ps frequencies agree within 0.1%, and the secant gain from 0.30 to 0.40 vdd within 0.2% at codes 0 and 20 and 2% at code 40.

Code 63 is left out at ff, where the ring runs near 11 GHz: there the tuning deck read its crossings out of order and its period moved by 4% within the segment. The range_high row is judged at ss. The prescaler and counter still count exactly at that band. `RECOLO_CORNER=ff python3 benches/blocks.py divider --share S` at ff and −40 °C, code 63, on commit e8e4cc2 (schematic) gave 16, 20 and 24 ring cycles to the first fb edge and in both later periods, at vmid (S = 0.45, ring period 90.15 ps, 11.09 GHz) and at vhi (S = 0.60, 83.73 ps, 11.94 GHz), in 1.6 CPU minutes each.

## Spread, bandwidth and margin

`python3 benches/loop_gain.py doc/ring_tables_tt.txt doc/ring_tables_ss.txt doc/ring_tables_ff.txt --derive` gives these rows for the design as built, with Icp at 100 µA at every N (scaled with vdd at each corner) and the present filter. Bandwidth, margin and settling are taken over every band that holds the target, Icp ×0.85 and ×1.15, and R and C each at ×0.8 and ×1.2. The settling time runs from a step of the ring's frequency by the larger band step at the hold point until the phase error stays under 10 ps (linear calculation).

| Corner | N | Codes that hold | Hold vctrl (mV) | Kvco (GHz/V) | Kvco/f (1/V) | Loop gain (µA·GHz/V) | Bandwidth (MHz) | Phase margin (°) | Band step (%) | Settling (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16 | 32 to 39 | 224 to 406 | 2.66 to 3.67 | 0.665 to 0.919 | 16.62 to 22.96 | 8.56 to 17.58 | 57.39 | 2.67 | 490 |
| tt | 20 | 42 to 47 | 241 to 409 | 3.19 to 4.42 | 0.638 to 0.885 | 15.95 to 22.12 | 8.19 to 16.85 | 56.95 | 3.39 | 518 |
| tt | 24 | 49 to 53 | 233 to 397 | 3.83 to 5.14 | 0.638 to 0.857 | 15.96 to 21.42 | 8.19 to 16.25 | 56.95 | 3.56 | 525 |
| ss | 16 | 48 to 50 | 206 to 320 | 2.11 to 2.79 | 0.527 to 0.698 | 12.53 to 16.57 | 6.36 to 12.24 | 53.92 | 3.77 | 531 |
| ss | 20 | 54 to 55 | 237 to 309 | 2.63 to 3.20 | 0.526 to 0.641 | 12.49 to 15.22 | 6.34 to 11.24 | 53.88 | 5.12 | 565 |
| ss | 24 | 58 to 59 | 216 to 301 | 3.08 to 3.77 | 0.514 to 0.629 | 12.21 to 14.93 | 6.20 to 11.03 | 53.56 | 5.86 | 580 |
| ff | 16 | 2 to 18 | 224 to 434 | 3.20 to 4.13 | 0.800 to 1.033 | 20.99 to 27.11 | 11.11 to 21.38 | 56.58 | 1.57 | 418 |
| ff | 20 | 20 to 32 | 230 to 433 | 3.89 to 4.97 | 0.778 to 0.994 | 20.41 to 26.11 | 10.78 to 20.42 | 57.25 | 2.05 | 452 |
| ff | 24 | 32 to 42 | 227 to 433 | 4.54 to 5.81 | 0.757 to 0.968 | 19.88 to 25.40 | 10.48 to 19.76 | 57.73 | 2.18 | 462 |

Over the three corners the loop gain at the hold points spans 2.22 to 1, and 3.01 to 1 with Icp mismatch, against the budget of 3.5 to 1. With the present filter the bandwidth runs from 6.20 to 21.38 MHz, the least phase margin is 53.56°, and the phase error settles within 580 ns of the largest band step (5.86%, ss codes 58 and 59). The derived filter gives 6.11 to 21.90 MHz, 56.51° and 867 ns. The full report, with the derived filter's values, is `doc/loop_gain_spread.txt`, written by the command above with `--output doc/loop_gain_spread.txt` on these tables. The model bench takes the same spread over −40 to 125 °C from its own tables (next section).

## The model bench over temperature

The tables above hold each corner at one temperature. The model bench fits the ring at −40, 25 and 125 °C at every corner and takes the linear loop at every band that holds each N at each temperature, with the nominal Icp and each seed's, and R and C at ×0.8 and ×1.2 (`signoff sim signoff/recolo.toml model --corner CORNER`, fits to schematic runs, model figures). With R1 at 2.65 kΩ (commit 5e34592) it gave 6.74 to 25.10 MHz at tt, 6.13 to 24.66 MHz at ss and 6.76 to 24.56 MHz at ff, with at least 53.5°: the greatest, at tt −40 °C and N = 16 (codes 30 to 39, Kvco up to 4.46 GHz/V) with the seed of the highest Icp (×1.18), was 0.4% over the 25 MHz row. The spread of 4.1 to 1 sat off centre in the 5 to 25 MHz window, so R1 went to 2.55 kΩ, which moves every bandwidth down by about 4%: 6.49 to 23.94 MHz and 54.2° at tt, 5.91 to 23.55 MHz and 52.9° at ss (commit efbcda0). The CI run of commit bcc3740 gave 6.51 to 23.46 MHz and 54.2° at ff in its printed figures, though that bench then stopped in its noise budget; `signoff sim` on commit 22f3aac, after the noise deck was mended, gave the same at ff.

## Range and band overlap

These come from the same tables at the nominal window (0.30 and 0.60 vdd), before comparator offset, read from the table files. The overlap of two adjacent bands is the lower band's frequency at vhi over the upper band's at vlo, less one. The ring bench judges the rows at the window's measured trip points with four seeds.

| Figure | Ratio 20, read 0.5 ns (tt 1 ns) after each step | Ratio 5, read 4 ns after each step | Row |
|---|---|---|---|
| Code 0 at vlo, ff -40 °C | 3.187 GHz | 3.187 GHz | under 4.0 GHz |
| Code 0 at vlo, ff 125 °C | 3.204 GHz | 3.204 GHz | under 4.0 GHz |
| Code 63 at vhi, ss 125 °C | 8.189 GHz | 8.192 GHz | over 6.0 GHz |
| Code 63 at vhi, ss -40 °C | 9.482 GHz | 9.421 GHz | over 6.0 GHz |
| Overlap of codes 58 and 59, which hold 6.0 GHz at ss 125 °C | 5.41% | 5.43% | 3% |
| Overlap of codes 51 and 52, tt 25 °C | 13.39% | 13.37% | 3% |
| Overlap of codes 37 and 38, ff -40 °C | 19.27% | 19.21% | 3% |

## Loop runs

The loop bench ran at tt and ss in the CI run of commit 0358add (`signoff run signoff/recolo.toml` on a fresh clone, schematic). At ff that run's standby deck stopped, and the ff column is from `signoff sim signoff/recolo.toml loop --corner ff` on commit ab215ef, run alone.

| Figure | tt, 25 °C | ss, 125 °C | ff, -40 °C |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| Ring cycles in each fb period of the ten-cycle run | 24 | 24 | 24 |
| fb's mean period against the reference's in the ten-cycle run (ppm) | -513 | -364 | -560 |
| phase_error_ps | 2.86 | 3.11 | 2.84 |
| power_mw | 1.271 | 0.984 | 1.756 |
| kvco_ghz_per_v (tuning decks read 4 ns after each step) | 4.69 | 3.10 | 5.41 |
| band_code | 51 | 58 | 37 |

No corner needed the ten-cycle run's second try. That run starts with fb lagging 17 to 20 ps more than in lock and corrects, so fb's mean period over it is a little short. In lock, the whole transistor loop at each corner holds vctrl within 0.02 mV of the tuning fit (README), so the fitted oscillator and the transistor ring agree within 0.001% in frequency. Before the tuning decks waited 4 ns after each step, a development run at ss read fb's period 0.53% short, and the whole loop at ss held 300.7 mV against a fit of 308.5 mV.

## How the design got here

The ring before the change had a fixed tail device (Nfix, gate at en) beside the vctrl device (Nvc) on one tail node. Both ran in triode, so Kvco/f rose, peaked near 0.40 vdd and fell across the window (0.292 to 1.114 /V at code 20 at ff), and with Icp scaled with N the loop gain spanned 4.71 to 1 over tt, ss and ff, 6.37 with Icp mismatch. The present filter then gave 3.80 to 28.07 MHz and 45.97°, and the filter placed for that spread still gave 4.17 to 29.41 MHz and 40.25°.

| Step | Change | Spread (with Icp mismatch) | Least overlap at ss | Tables |
|---|---|---|---|---|
| Before the change | | 4.71 (6.37), Icp 80, 100, 120 µA | 4.07% | fixed_tail, three corners |
| Candidate | Linear tail at a mirror ratio of 20, 90 nm stages | 3.00 (4.06) with Icp 80, 100, 120 µA, 2.16 (2.92) with 100 µA, tt and ss only | 2.95% | candidate tt and ss |
| Headroom step | slvt PMOS mirror of 32 fins, Nnd and Ntail at 12 and 240 fins | 2.75 (3.72), 100 µA, three corners | 2.57% | headroom, three corners |
| As built | Rfx 7.5 kΩ to 10 kΩ | 2.22 (3.00) | 5.41% | tt, ss, ff |

A resistor in the source of Nvc alone did not help, because a degenerated device gated at vctrl still needs its drain well above the tail node. Widening the stages from 144 to 176 fins made the top band slower. With the candidate's mirror and the stages at 115 nm, the top band at ss reached only 5.840 GHz at vhi (ratio 20) or 6.247 GHz with the flattening back (ratio 28). These were single-code prototype runs.

The candidate's ss table first failed at vlo with a time step too small at the dcc_input load's vcon source. That was a fault of the tuning deck, not of the ring: both vctrl and vcon were ideal sources straight on gates, the node voltages were smooth up to the abort at a band-code breakpoint, and the run passed at 1 ps or with a resistance on both sources. The deck now drives vctrl through 20 Ω onto 1.36 pF and vcon through 1 kΩ onto 100 fF. The candidate's ff table was stopped by a parse fault (a crossing interpolated 0.45 ps ahead of its window, since accepted) and was not taken again, because the headroom step followed.

Operating points taken in the tuning deck at ss 125 °C, code 50, showed why the candidate still flattened. Nvi had 60 mV across it at vhi, because the lvt PMOS diode took 0.38 V, and Nfx was in triode too. The slvt mirror lifts pd from 0.28 to 0.40 V at vhi, and Nvi then has 0.17 V. That alone narrowed the bands at ss, because the fixed share grew with Nfx's headroom, so the least overlap near 6.0 GHz fell under the 3% row. A smaller fixed share (Rfx 10 kΩ) gives each band a wider tuning range and raises Kvco/f most where it was lowest, at ss.

## Review of the changed plan

The plan was read by a reviewer who had no part in it, before any of the changes after the candidate. Each finding and its outcome:

| Finding | Outcome |
|---|---|
| 1. With Icp scaled with N, the candidate's spread at ss and ff may be no better than before, and "Icp can stay" had no basis | Fixed. Icp is 100 µA at every N. The candidate's tt and ss spread fell from 3.00 to 2.16 with it, and the design as built spans 2.22 (3.00) over three corners |
| 2. The linear tail is not linear at the top of the window | Confirmed by operating points (Nvi at 60 mV at vhi at ss) and fixed with the slvt mirror and a wider Ntail. Kvco/f at ss code 50 now falls from 0.509 to 0.291 /V across the window, against 0.516 to 0.263, and the rest of the fall comes from the stages |
| 3. Band overlap at ss falls under the row once comparator offset is counted | Fixed. The least overlap near 6.0 GHz at ss 125 °C is 5.41% at the nominal window, against 2.95% for the candidate and 4.07% before the change. The ring bench must confirm it with the four seeds |
| 4. A larger C1 pushes band-step settling toward the 1 µs limit | The filter derivation now holds the settling under 1 µs, and the present filter is kept: 604 ns at worst over the three tables, against 864 ns for the derived filter |
| 5. The ss failure came at a band change, so it might be a circuit fault | It was a deck fault (ideal sources on gates). The aborted run passed at 1 ps with the ideal sources, and the full ss tables of three rings have since run through every band change at 2 ps |
| 6. Untraceable figures | The tables are committed in `doc/`, each with its command and the ring it names, and the rings' differences are listed above. The supply current of the tail's reference is still a hand figure |
| 7. Noise of the shorter stages and the mirror | Rerun on the new ring: 2.62, 2.54 and 2.50 ps at tt, ss and ff (estimates, the CI run of commit 4c67bd6, ring thermal noise nearly all of it), after the kicks were given twelve-cycle windows timed by the ring's own period |

## Open items

| Item | State |
|---|---|
| Noise | With each harmonic of the sensitivity weighted by the density near it, the ratio-20 tail gave 3.91, 3.39 and 3.58 ps at tt, ss and ff, and the ratio-5 tail gives the figures of Tail noise (estimates). The output path and the dividers' edges are still left out. The noise budget reads its gain 1.4 ns after the ring's enable, before the tail has settled |
| Power | The ring alone draws 0.845, 0.641 and 1.192 mW at the 6.0 GHz band at tt, ss and ff on the ratio-5 tail, against 0.658, 0.490 and 0.933 mW on the ratio-20 tail (Settling). The loop bench has not run on the ratio-5 tail |
| Tables on the ratio-5 tail | The ring tables, the spread over them and the loop runs are still those of the ratio-20 tail. They must be taken again, every point read at least 4 ns after the enable and after each band step |
| Tuning curves at tt | `doc/ring_tuning_tt.png` is drawn by the ring bench on the ring as built. `doc/ring_tuning_tt.txt` still describes the ring before the change; the logic bench's model parameters are now the model bench's tt fit of the ring as built |
| Prescaler at the top band at ff | Code 63 runs near 11 GHz at ff. The band search never selects it for 6.0 GHz or less, but nothing has checked the prescaler there |
