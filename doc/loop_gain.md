# Loop gain over the measured tuning curves

The loop gain Icp·Kvco/N, taken at the vctrl where each band holds its target, is budgeted at 3.5 to 1 over corners, bands, N, window position and Icp mismatch (×0.85 and ×1.15). With R and C each at ×0.8 and ×1.2 (R·C products from ×0.64 to ×1.44), that spread must keep the closed-loop bandwidth within 5 to 25 MHz and the phase margin at 50° or more, and the phase error must return under 10 ps within 1 µs of a band step.

Two changes hold the budget. The ring's tail current is linear in vctrl, so Kvco/f changes little with the band or with the position in the window. And Icp is 100 µA at every N, so the loop gain is Icp·f_ref·(Kvco/f) and no longer carries the 1.5 to 1 ratio between the 4.0 and 6.0 GHz targets. A band that holds its target with Kvco/f of 0.6 /V then has a loop gain of 100 µA × 250 MHz × 0.6 /V, or 15 µA·GHz/V.

## Ring tail

The degenerated vctrl branch (Nvi and Rvi) and the fixed branch (Nfx and Rfx) add their currents in one PMOS diode. The sum is mirrored once more into Ntail, a single device that stays saturated, at a ratio of 20. The tail current is therefore about 20·[(vctrl − Vgs)/Rvi + (vdd − Vgs)/Rfx], and Kvco/f is about 1/(Rvi·Ifx + vctrl − Vgs), reduced where the stages' own speed limits the ring. Because Rvi, Rfx, the filter and the bias that sets Icp are resistors of one kind, R·Icp and Rvi·Ifx hold over the resistor spread.

| Device | Size | Reason |
|---|---|---|
| Np1 to Np3, Nn1 to Nn3 | slvt, l = 90 nm, 144 fins | At 115 nm the top band missed 6.0 GHz at ss with this tail (5.84 GHz at vhi) |
| Nvi | slvt, l = 60 nm, 64 fins | Wide, so that Rvi sets the slope |
| Rvi | 10 kΩ | Tail slope, 20/Rvi |
| Nfx | lvt, l = 20 nm, 4 fins | Switched by en. Its Vgs and Rfx set the fixed share |
| Rfx | 10 kΩ | At 7.5 kΩ the bands that hold 6.0 GHz at ss overlapped by less than 3% |
| Npd, Npo | slvt, l = 60 nm, 32 fins | A low Vsg keeps Nvi and Nfx saturated at vhi at ss |
| Nnd, Ntail | lvt, l = 60 nm, 12 and 240 fins | Ratio 20, wide for a low Vdsat. At 28 the stages limit the current again |
| Noff, Nenb_p, Nenb_n | lvt, 2, 1 and 1 fins | Hold the tail off while en is low |

Nen (the series switch at the foot of both branches), Ctail, the bank, the park device and the output buffer are as before. The ring's ports and the band code are unchanged.

## Charge pump and filter

The pump's base cells give 100 µA (five unit cells) at every N. The m5 and m6 inputs no longer add cells to the pump, and they still set the counter's modulus.

The filter was kept at R1 2.65 kΩ, C1 37 pF and C2 1.36 pF for the tables below, and R1 was later lowered to 2.55 kΩ for the model bench's spread over temperature (next section but two). `benches/loop_gain.py TABLES --derive` places R1 2.60 kΩ, C1 51.3 pF and C2 1.42 pF for the measured spread. It gives 56.5° against 54.8° of least margin, but settles 43% slower after a band step (864 ns against 604 ns) and needs 37% more capacitance. Both hold every row, and the present filter was kept for its settling and area.

## Ring tables

Every figure on this page comes from ring tables taken on the schematic netlists in ngspice 45, with the ring loaded by the prescaler, counter and dcc_input as in the loop. `benches/ring_tables.py` steps every listed band code inside one transient at each vctrl point, and writes the table with its corner, temperature, ring netlist and step in the header. The points run from 0.25 to 0.65 vdd, past both window thresholds (0.30 and 0.60 vdd), so that the spline through each code has a knot outside each threshold. The codes are those within reach of 4.0, 5.0 and 6.0 GHz at each corner, with their neighbours, plus code 0 and, at tt and ss, code 63.

| File | Ring | Corner | Codes | Largest step | CPU minutes |
|---|---|---|---|---|---|
| `doc/ring_tables_tt.txt` | as built | tt, 0.70 V, 25 °C | 0, 31 to 54, 63 | 2 ps | 13.1 |
| `doc/ring_tables_ss.txt` | as built | ss, 0.665 V, 125 °C | 0, 44 to 63 | 2 ps | 7.3 |
| `doc/ring_tables_ff.txt` | as built | ff, 0.735 V, -40 °C | 0 to 44 | 2 ps | 16.5 |
| `doc/ring_tables_ss_cold_ends.txt` | as built | ss, -40 °C, vlo and vhi only | 0, 63 | 2 ps | 0.4 |
| `doc/ring_tables_ff_hot_ends.txt` | as built | ff, 125 °C, vlo and vhi only | 0, 44 | 2 ps | 0.4 |
| `doc/ring_tables_fixed_tail_*.txt` | before the change | tt, ss, ff | see headers | 2 ps (ff 1 ps) | 9, 9.3, 34.6 |
| `doc/ring_tables_candidate_*.txt` | candidate | tt, ss, and a 1 ps check at ff | see headers | 2 ps, 1 ps | 8.7, 7.3, 2.8 |
| `doc/ring_tables_headroom_*.txt` | headroom step | tt, ss, ff | see headers | 2 ps | about 9, 10.5, 19.0 |

Each table was made by a command of this form:

```
RECOLO_CORNER=ss python3 benches/ring_tables.py doc/ring_tables_ss.txt --ring RING \
    --codes 0,44,45,...,63 --shares 0.25,0.30,0.40,0.50,0.60,0.65 --step 2e-12 --temp 125
```

The ss and ff tables of the ring as built name `build/cand/v3.sp` (blob 314e83cc95) in their headers. That file holds exactly the devices and values of `spice/ring.sp` as committed, and differs only in its comments (checked by comparing the two netlists with comments taken out). The tt table names `spice/ring.sp` itself, and was taken with 1 ns of settling after each step (`--settle 1e-9`), because at 0.5 ns one of its runs failed with the period still moving after a band step. The earlier rings differ from `spice/ring.sp` in these devices alone:

| Ring | Stages | Npd, Npo | Nnd, Ntail | Rfx |
|---|---|---|---|---|
| Before the change | l = 115 nm | none (Nfix, 37 fins, and Nvc, 144 fins, share the tail node) | none | none |
| Candidate | l = 90 nm | lvt, 16 fins | 8 and 160 fins | 7.5 kΩ |
| Headroom step | l = 90 nm | slvt, 32 fins | 12 and 240 fins | 7.5 kΩ |
| As built | l = 90 nm | slvt, 32 fins | 12 and 240 fins | 10 kΩ |

A largest step of 2 ps gives at least 50 steps a cycle up to 10 GHz. Against 1 ps on the candidate at ff -40 °C (codes 0, 20 and 40, `doc/ring_tables_candidate_ff_1ps.txt`), the 2 ps frequencies agree within 0.1%, and the secant gain from 0.30 to 0.40 vdd within 0.2% at codes 0 and 20 and 2% at code 40.

Code 63 is left out at ff, where the ring runs near 11 GHz: there the tuning deck read its crossings out of order and its period moved by 4% within the segment. The range_high row is judged at ss.

## Spread, bandwidth and margin

`python3 benches/loop_gain.py doc/ring_tables_tt.txt doc/ring_tables_ss.txt doc/ring_tables_ff.txt --derive` gives these rows for the design as built, with Icp at 100 µA at every N (scaled with vdd at each corner) and the present filter. Bandwidth, margin and settling are taken over every band that holds the target, Icp ×0.85 and ×1.15, and R and C each at ×0.8 and ×1.2. The settling time runs from a step of the ring's frequency by the larger band step at the hold point until the phase error stays under 10 ps (linear calculation).

| Corner | N | Codes that hold | Hold vctrl (mV) | Kvco (GHz/V) | Kvco/f (1/V) | Loop gain (µA·GHz/V) | Bandwidth (MHz) | Phase margin (°) | Band step (%) | Settling (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 16 | 32 to 39 | 224 to 407 | 2.69 to 3.67 | 0.674 to 0.918 | 16.84 to 22.96 | 9.07 to 18.33 | 58.42 | 2.62 | 507 |
| tt | 20 | 42 to 47 | 241 to 409 | 3.19 to 4.43 | 0.638 to 0.887 | 15.96 to 22.17 | 8.55 to 17.62 | 57.92 | 3.33 | 538 |
| tt | 24 | 49 to 53 | 233 to 397 | 3.82 to 5.14 | 0.636 to 0.857 | 15.91 to 21.42 | 8.51 to 16.96 | 57.89 | 3.52 | 546 |
| ss | 16 | 48 to 50 | 206 to 329 | 2.09 to 2.79 | 0.523 to 0.698 | 12.42 to 16.59 | 6.54 to 12.69 | 54.99 | 3.96 | 563 |
| ss | 20 | 54 to 55 | 237 to 310 | 2.65 to 3.21 | 0.530 to 0.641 | 12.59 to 15.23 | 6.63 to 11.63 | 55.16 | 4.88 | 585 |
| ss | 24 | 58 to 59 | 216 to 302 | 3.10 to 3.79 | 0.516 to 0.632 | 12.26 to 15.01 | 6.46 to 11.46 | 54.81 | 5.73 | 604 |
| ff | 16 | 2 to 18 | 224 to 434 | 3.21 to 4.14 | 0.802 to 1.035 | 21.05 to 27.17 | 11.61 to 22.43 | 55.41 | 1.53 | 429 |
| ff | 20 | 20 to 32 | 232 to 433 | 3.89 to 4.98 | 0.778 to 0.997 | 20.42 to 26.16 | 11.23 to 21.45 | 56.13 | 1.89 | 458 |
| ff | 24 | 32 to 42 | 228 to 434 | 4.50 to 5.80 | 0.750 to 0.967 | 19.69 to 25.39 | 10.79 to 20.69 | 56.69 | 2.13 | 476 |

Over the three corners the loop gain at the hold points spans 2.22 to 1, and 3.00 to 1 with Icp mismatch, against the budget of 3.5 to 1. With the present filter the bandwidth runs from 6.46 to 22.43 MHz, the least phase margin is 54.81°, and the phase error settles within 604 ns of the largest band step (5.73%). The derived filter gives 6.12 to 21.87 MHz, 56.53° and 864 ns. The full report, with the derived filter's values, is `doc/loop_gain_spread.txt`, written by the command above.

## The model bench over temperature

The tables above hold each corner at one temperature. The model bench fits the ring at −40, 25 and 125 °C at every corner and takes the linear loop at every band that holds each N at each temperature, with the nominal Icp and each seed's, and R and C at ×0.8 and ×1.2 (`signoff sim signoff/recolo.toml model --corner CORNER`, fits to schematic runs, model figures). With R1 at 2.65 kΩ (commit 5e34592) it gave 6.74 to 25.10 MHz at tt, 6.13 to 24.66 MHz at ss and 6.76 to 24.56 MHz at ff, with at least 53.5°: the greatest, at tt −40 °C and N = 16 (codes 30 to 39, Kvco up to 4.46 GHz/V) with the seed of the highest Icp (×1.18), was 0.4% over the 25 MHz row. The spread of 4.1 to 1 sat off centre in the 5 to 25 MHz window, so R1 went to 2.55 kΩ, which moves every bandwidth down by about 4%: 6.49 to 23.94 MHz and 54.2° at tt, 5.91 to 23.55 MHz and 52.9° at ss (commit efbcda0). The CI run of commit bcc3740 gave 6.51 to 23.46 MHz and 54.2° at ff in its printed figures, though that bench then stopped in its noise budget; `signoff sim` on commit 22f3aac, after the noise deck was mended, gave the same at ff.

## Range and band overlap

These come from the same tables at the nominal window (0.30 and 0.60 vdd), before comparator offset. The ring bench judges the rows at the window's measured trip points with four seeds.

| Figure | Before the change | As built | Row |
|---|---|---|---|
| Code 0 at vlo, ff -40 °C | 3.565 GHz | 3.187 GHz | under 4.0 GHz |
| Code 0 at vlo, ff 125 °C | not taken | 3.204 GHz | under 4.0 GHz |
| Code 63 at vhi, ss 125 °C | 6.502 GHz | 8.189 GHz | over 6.0 GHz |
| Code 63 at vhi, ss -40 °C | not taken | 9.482 GHz | over 6.0 GHz |
| Least overlap of bands that touch 4.0 to 6.0 GHz, ss 125 °C | 4.07% | 5.41% (codes 58 and 59) | 3% |
| The same at tt 25 °C | 9.33% | 13.39% (codes 51 and 52) | 3% |
| The same at ff -40 °C | 15.45% | 18.69% | 3% |
| Kvco/f over the whole window, every code in the tables | 0.184 to 1.160 /V | 0.295 to 1.059 /V | |

## Loop runs

The loop bench ran at every corner in the CI run of commit 6763661 (`signoff run signoff/recolo.toml` on a fresh clone, schematic), with the design as built.

| Figure | tt, 25 °C | ss, 125 °C | ff, -40 °C |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| Ring cycles in each fb period of the ten-cycle run | 24 | 24 | 24 |
| fb's mean period against the reference's (ppm) | -853 | -2588 | -568 |
| phase_error_ps | 2.88 | 3.12 | 2.84 |
| power_mw | 1.073 | 0.829 | 1.481 |
| kvco_ghz_per_v (probe, at the preset vctrl) | 5.09 | 4.82 | 5.40 |
| band_code | 51 | 58 | 37 |

An earlier development run at ss, before the pump's servo started from its settled state, read fb's mean period 0.53% short in the ten-cycle run, just over the bench's 0.5% tolerance, so `locked` read 0 although every period held 24 cycles. The transistor ring at the fitted vctrl ran faster than the fitted oscillator, against 0.14 to 0.20% before the change. About 0.1% of it is the tuning probe's 0.5 ns of settling after a band step (at ss code 58 the tuning deck gives 6.0177 GHz at 0.3085 V after 0.5 ns and 6.0235 GHz after 2 ns), and the rest is not explained. The bench now takes the ten-cycle run once more, from the vctrl that the transistor ring's own count asks for, when every period held N cycles but the mean period missed. No corner needed that in the CI run.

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
| Noise | Estimated on the ring as built: 2.62 ps at tt, 2.54 ps at ss and 2.50 ps at ff (ring 97 to 98% of the power, nearly all thermal; the CI run of commit 4c67bd6), estimates. Each kick's window is twelve cycles, read over the last three, since a kick leaves charge on the tail node whose return adds lag for about ten cycles; the part after nine cycles is left out |
| Power | Not measured for the tail alone. At ss code 50 the headroom step's reference branch carried 36 to 48 µA across the window, and its mirror branch as much again. The loop runs give the supply power |
| Tuning curves at tt | `doc/ring_tuning_tt.png` is drawn by the ring bench on the ring as built. `doc/ring_tuning_tt.txt` still describes the ring before the change; the logic bench's model parameters are now the model bench's tt fit of the ring as built |
| Prescaler at the top band at ff | Code 63 runs near 11 GHz at ff. The band search never selects it for 6.0 GHz or less, but nothing has checked the prescaler there |
