# Loop gain over the measured tuning curves

The loop gain Icp·Kvco/N is budgeted at 3.5 to 1 over corners, bands, N, window position and Icp mismatch (×0.85 and ×1.15), taken at the vctrl where each band holds its target. That spread, with R and C each at ×0.8 and ×1.2 (R·C products from ×0.64 to ×1.44), must keep the closed-loop bandwidth within 5 to 25 MHz and the phase margin at 50° or more. Because Icp scales with N (5 µA per unit of N), the loop gain follows Kvco alone, so its spread is the spread of Kvco at the hold points. Since Icp·Kvco/N = 5 µA·Kvco, a band that holds 6.0 GHz with a relative gain Kvco/f of 0.5 /V has a loop gain of 15 µA·GHz/V.

This page gives the measured spread of the ring as built, the ring change that was prototyped against it, and what is still open. The change is not yet in `spice/`.

## Ring tables

The tables were taken with `benches/ring_tables.py` on the as-built `spice/ring.sp` (git blob 41f1ce7fe3), schematic netlist, with the ring loaded by the prescaler, counter and dcc_input as in the loop. Each band code is stepped inside one transient at each vctrl point, and the vctrl points run from 0.25 to 0.65 vdd, a little beyond the window (0.30 to 0.60 vdd) on both sides so that the spline has a knot outside each threshold. To fit the CPU share, the codes were limited to those within reach of 4.0, 5.0 and 6.0 GHz at that corner, plus codes 0 and 63 for the range.

| File | Corner | Codes | vctrl points (share of vdd) | Largest step | CPU minutes |
|---|---|---|---|---|---|
| `doc/ring_tables_tt.txt` | tt, 0.70 V, 25 °C | 0, 33 to 57, 63 | 0.25, 0.30, 0.40, 0.50, 0.60, 0.65 | 2 ps | about 9 |
| `doc/ring_tables_ss.txt` | ss, 0.665 V, 125 °C | 0, 44 to 63 | same | 2 ps | 9.3 |
| `doc/ring_tables_ff.txt` | ff, 0.735 V, -40 °C | 0 to 44, 63 | same | 1 ps | 34.6 |

Each table was made by a command of this form (the code list as in the table):

```
RECOLO_CORNER=ss python3 benches/ring_tables.py doc/ring_tables_ss.txt \
    --codes 0,44,45,...,63 --shares 0.25,0.30,0.40,0.50,0.60,0.65 --step 2e-12
```

A largest step of 2 ps gives at least 50 steps a cycle up to 10 GHz. It was checked against 1 ps on code 20 at ff over nine vctrl points (`build/proto/explore.py`): the relative gain agreed within 0.5% at every point. Tables at ss -40 °C and ff 125 °C were not taken, because they did not fit the CPU share.

The range ends in these tables are those of the as-built ring. Code 0 at vlo gives 2.115 GHz at tt, 1.267 GHz at ss and 3.565 GHz at ff, and code 63 at vhi gives 8.477, 6.502 and 10.671 GHz.

## Spread of the ring as built

`python3 benches/loop_gain.py doc/ring_tables_tt.txt doc/ring_tables_ss.txt doc/ring_tables_ff.txt --derive` gives these rows with the present filter (R1 2.65 kΩ, C1 37 pF, C2 1.36 pF) and Icp of 80, 100 and 120 µA. Bandwidth and margin are taken over every band that holds the target, Icp ×0.85 and ×1.15, and R and C each at ×0.8 and ×1.2.

| Corner | N | Codes that hold | Hold vctrl (mV) | Kvco (GHz/V) | Kvco/f (1/V) | Bandwidth (MHz) | Phase margin (°) |
|---|---|---|---|---|---|---|---|
| tt | 16 | 34 to 40 | 227 to 396 | 1.39 to 3.56 | 0.347 to 0.891 | 3.80 to 13.74 | 45.97 |
| tt | 20 | 45 to 49 | 241 to 385 | 1.84 to 4.27 | 0.369 to 0.853 | 4.89 to 16.88 | 50.61 |
| tt | 24 | 52 to 56 | 214 to 400 | 1.76 to 4.78 | 0.294 to 0.796 | 4.69 to 19.23 | 49.89 |
| ss | 16 | 52 to 54 | 213 to 329 | 1.83 to 2.65 | 0.458 to 0.661 | 4.64 to 9.66 | 49.71 |
| ss | 20 | 58, 59 | 236 to 307 | 2.55 to 3.22 | 0.509 to 0.644 | 6.37 to 11.68 | 54.63 |
| ss | 24 | 62, 63 | 214 to 302 | 2.91 to 3.28 | 0.485 to 0.546 | 7.31 to 11.90 | 56.33 |
| ff | 16 | 0 to 10 | 234 to 330 | 3.36 to 4.60 | 0.841 to 1.151 | 9.57 to 19.50 | 57.56 |
| ff | 20 | 15 to 28 | 235 to 441 | 1.33 to 5.45 | 0.266 to 1.091 | 3.82 to 23.85 | 46.07 |
| ff | 24 | 30 to 40 | 236 to 429 | 1.68 to 6.22 | 0.280 to 1.036 | 4.70 to 28.07 | 49.91 |

Over all three corners the loop gain at the hold points spans 4.71 to 1, and 6.37 to 1 with Icp mismatch, against the budget of 3.5 to 1. The bandwidth runs from 3.80 to 28.07 MHz and the least phase margin is 45.97°, so the rows bandwidth_low, bandwidth_high and phase_margin all fail with the present filter. The spread is wider than the 3.9 to 1 that the earlier tuning runs gave, because those had three to five vctrl points and fewer codes. The filter that `loop_gain.derive` places for this spread (R1 2.89 kΩ, C1 35.5 pF, C2 2.19 pF) still gives 4.17 to 29.41 MHz and 40.25°, so no filter holds the rows with this ring.

The hold points do not cover the whole window at a given temperature, but drift tracking lets vctrl move anywhere between vlo and vhi before it steps the code. Taken over the whole window, at every code within one band step of each target, Kvco/f runs from 0.206 to 1.160 /V and the loop gain spans 7.5 to 1 before Icp mismatch (`build/proto/envelope.py` on the same three tables).

## Why the curves flatten

The as-built tail is a fixed device (Nfix, gate at en) beside the vctrl device (Nvc), with the tail node held low by Nfix. The runs below fit both tail devices working in triode, so that the vctrl device's current rises with vctrl only while the tail node has headroom. The tail node's voltage was not probed. The relative gain rises, peaks near 0.40 vdd and falls, as code 20 at ff shows (`build/proto/explore.py`, nine vctrl points, 1 ps step):

| vctrl (share of vdd) | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 | 0.65 |
|---|---|---|---|---|---|---|---|---|---|
| Frequency (GHz) | 4.391 | 4.455 | 4.591 | 4.783 | 4.982 | 5.137 | 5.239 | 5.306 | 5.352 |
| Kvco/f (1/V) | 0.397 | 0.606 | 0.965 | 1.114 | 0.971 | 0.684 | 0.442 | 0.292 | 0.236 |

A resistor in the source of Nvc does not help, because a degenerated device gated at vctrl still needs its drain above vctrl less its threshold to stay in saturation. With 0.5, 1 and 2 kΩ, the ratio of largest to least Kvco/f inside the window at this code was 3.5, 4.3 and 5.7, against 3.8 as built. A smaller Nfix (12 fins) gave 5.1. A PMOS head mirrored from a degenerated tail gave 2.9. These are prototype runs on code 20 at ff only (`build/proto/deg*.sp`, `fix12.sp`, `headA.sp`).

## Prototyped change: a linear tail current

The change prototyped here keeps the vctrl device away from the tail node. A degenerated vctrl branch and a resistor-set fixed branch feed one PMOS mirror, and an NMOS mirror copies their sum into a single tail device that stays in saturation. The tail current is then about (vctrl − Vgs)/Rvi + (vdd − Vgs)/Rfx, times the mirror ratio, so Kvco/f is about 1/(Rvi·Ifx + vctrl − Vgs). With Rvi·Ifx near 0.6 V that changes by about 1.3 to 1 across the window (hand estimate). Because both currents are set by resistors of the filter's kind and Icp is too, R·Icp and Rvi·Ifx hold over the resistor spread. The change is inside `spice/ring.sp`: the tail section below, and the six stage devices at l=90n in place of 115n (144 fins each, as now). Every port, the band code width and the logic stay as they are.

```
* voltage to current
Nvi pd vctrl vdeg vss nmos_slvt l=60n nfin=64
Rvi vdeg vcs {10k*rscale}
Nfx pd en vfx vss nmos_lvt l=20n nfin=4
Rfx vfx vcs {7.5k*rscale}

* mirror into a saturated tail
Npd pd pd vdd vdd pmos_lvt l=60n nfin=16
Npo nd pd vdd vdd pmos_lvt l=60n nfin=16
Nnd nd nd vss vss nmos_lvt l=60n nfin=8
Ntail tail nd vss vss nmos_lvt l=60n nfin=160

* hold the tail off with en low
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1
Noff nd enb vss vss nmos_lvt l=20n nfin=2
```

Nen and Ctail stay, and Nfix and Nvc go. The prototypes are `build/proto/vtoi12.sp`, `vtoi20.sp` and `vtoi28.sp`, which differ only in Ntail (96, 160 and 224 fins, a mirror ratio of 12, 20 and 28), `vtoi20w.sp` with 176-fin stages, and the candidate `vtoi20s.sp` with 90 nm stages. The runs use a 2 ps largest step and nine vctrl points from 0.25 to 0.65 vdd.

| Prototype, corner, code | Frequency at vlo, vhi (GHz) | Kvco/f in the window (1/V) | Ratio |
|---|---|---|---|
| as built, ff, 20 | 4.455, 5.306 | 0.292 to 1.114 | 3.82 |
| ratio 12, ff, 20 | 2.661, 3.194 | 0.695 to 0.883 | 1.27 |
| ratio 20, ff, 20 | 3.593, 4.190 | 0.544 to 0.768 | 1.41 |
| ratio 28, ff, 20 | 4.274, 4.806 | 0.358 to 0.634 | 1.77 |
| ratio 20, ss, 63 | 5.518, 5.840 | 0.163 to 0.344 | 2.12 |
| ratio 28, ss, 63 | 6.038, 6.247 | 0.097 to 0.230 | 2.38 |
| ratio 20, stages 176 fins, ff, 20 | 3.621, 4.266 | 0.603 to 0.808 | 1.34 |
| ratio 20, stages 176 fins, ss, 63 | 5.312, 5.702 | 0.214 to 0.426 | 1.99 |
| ratio 20, stages l=90n, ff, 0 | 3.245, 3.867 | 0.644 to 0.865 | 1.34 |
| ratio 20, stages l=90n, ff, 20 | 4.170, 4.943 | 0.618 to 0.840 | 1.36 |
| ratio 20, stages l=90n, tt, 48 | 5.011, 5.707 | 0.451 to 0.685 | 1.52 |
| ratio 20, stages l=90n, ss, 58 | 5.468, 5.933 | 0.245 to 0.476 | 1.95 |
| ratio 20, stages l=90n, ss, 63 | 7.259, 7.805 | 0.225 to 0.434 | 1.94 |

The linear tail holds Kvco/f within 1.3 to 1.4 to 1 across the window at a mid-bank code at ff for mirror ratios of 12 and 20, where the as-built ring spans 3.8 to 1. At 28 the tail current is large enough for the stages to limit again, and the ratio grows to 1.8. The top band at ss is harder. There the ring runs close to the speed of its own stages with the smallest bank load, so Kvco/f falls at the top of the window whatever the tail does. With the as-built stages, a mirror ratio of 20 gives only 5.840 GHz at vhi for the top band at ss and fails range_high, and 28 gives 6.247 GHz, a margin of 4.1% against 8.4% as built, with the flattening back.

The stages must therefore be faster as well. Widening them from 144 to 176 fins made the top band slower (5.702 GHz at ss), because each stage's own gate and drain load sets the top band. Shortening them from 115 nm to 90 nm at 144 fins, with a mirror ratio of 20, gives 7.805 GHz at vhi for code 63 at ss and 3.245 GHz at vlo for code 0 at ff, so both range margins widen (30% over 6.0 GHz and 19% under 4.0 GHz, against 8.4% and 11% as built). Kvco/f then holds within 1.34 to 1.36 to 1 at codes 0 and 20 at ff, and 1.94 to 1 at the top band at ss, which no longer holds 6.0 GHz at that corner. This is the candidate (`build/proto/vtoi20s.sp`). Over its five sampled codes the whole-window Kvco/f runs from 0.225 to 0.865 /V, against 0.206 to 1.160 /V for the as-built tables, and what remains is the flattening at the top of the window at ss (codes 58 and 63). Whether the spread at the hold points meets 3.5 to 1 over all corners cannot be told from single codes.

One table of the candidate was taken, `doc/ring_tables_candidate_tt.txt` (tt 25 °C, codes 0, 32 to 56 and 63, the same six vctrl points, 2 ps, 8.7 CPU minutes), and `benches/loop_gain.py doc/ring_tables_candidate_tt.txt` gives this against the as-built table at tt, with the present filter and Icp:

| tt 25 °C | As built | Candidate |
|---|---|---|
| Loop gain spread at the hold points | 3.45 | 1.93 |
| The same with Icp ×0.85 and ×1.15 | 4.66 | 2.60 |
| Bandwidth (MHz) | 3.80 to 19.23 | 5.56 to 15.97 |
| Least phase margin (°) | 45.97 | 52.68 |
| Spread over the whole window, one band either side (`build/proto/envelope.py`) | 4.81 | 2.33 |
| Code 0 at vlo, code 63 at vhi (GHz) | 2.115, 8.477 | 2.044, 9.803 |

The same table at ss 125 °C failed. Its second run (vctrl at vlo, 0.1995 V) stopped at 17.1 ns with a time step too small at the dcc_input load's vcon source (`build/cand_ss/ring_tuning_2.log`). The cause was not found, so the candidate has no ss or ff table yet.

## What the change still needs

The candidate has been run on single codes only. Full ring tables of it at tt, ss and ff, and at ss -40 °C and ff 125 °C, must show the spread at the hold points and over the window before the filter is re-derived. The shorter stages cost flicker noise, which the plan's twice-minimum length was chosen to limit, and the faster bank changes which codes hold each target, so the band overlap and the band search's end codes must be measured again.

When it is, the filter and Icp follow from the new tables with `benches/loop_gain.py TABLES --derive`. Kvco/f of the prototypes at mid-bank (0.54 to 0.88 /V at ff) is close to the as-built ring's middle values, so Icp can stay at 80, 100 and 120 µA (four, five and six unit cells) until the new tables say otherwise, and `spice/pump.sp` need not change. For a spread of exactly 3.5 to 1 with mismatch, centred on the present design point (100 µA, 3.4 GHz/V, N = 20, so 17 µA·GHz/V), `loop_gain.derive` places R1 2.65 kΩ, C1 52.4 pF and C2 1.45 pF. Over R and C each at ×0.8 and ×1.2 that gives 5.41 to 22.85 MHz and a least phase margin of 55.2° (linear calculation on the budget, not on a table). C1 grows from 37 to 52.4 pF.

If the candidate's full tables miss the budget, the fallback is a calibrated Icp trim, which changes the pump's ports, the logic and the model.

## Other effects of the change

| Item | Effect |
|---|---|
| Power | The reference and its mirror branch carry about 140 µA at tt by hand calculation from Rfx and Rvi, about 0.1 mW, or 13% of the 0.74 mW that the ring added in the bring-up run at tt (Closing the loop block by block, step 7). Not measured. |
| Jitter | The mirror devices add flicker noise to the tail current, and the 90 nm stages add more of their own. Neither has been through `model/noise_budget.py`. |
| Range at the temperature ends | Not measured. The ring bench must judge it at -40, 25 and 125 °C at every corner. |
| Pump headroom at vhi | Unchanged, since vhi stays at 0.60 vdd and Icp keeps its present cells. |
| Band overlap | The candidate's code 20 at ff spans 18.5% from vlo to vhi against 19.1% as built, and code 63 at ss 7.5% against 9.2%, so each band covers a little less. The least overlap must be measured again by the ring bench. |
