# Loop model

The loop model is the logic of `rtl/` wrapped in a real-number model of the analog top, in SystemVerilog with immediate assertions. `recolo_model` joins `recolo_logic` to `recolo_analog`, which holds the reference, PFD, pump, filter, window, ring, dividers and corrector. It runs in Icarus and in Verilator from the same sources.

`recolo_analog` is event driven. A reference cycle has about six events: the reference's rising edge, the read of the logic's outputs `logic_delay` later, the falling edge (where the window samples vctrl), the rising and falling fb edges, and the end of the PFD's reset pulse. Between events the pump current is constant, the filter's state moves in closed form and the ring's phase is integrated in closed form, so no event falls on a ring cycle. The time of the next fb edge is found by Newton steps on the phase inside the interval.

## Equations

The filter is R in series with C1 from vctrl to ground, with C2 across. With a pump current I and no preset, the charge Q = C2·v2 + C1·v1 grows as I·t, and the difference d = v2 − v1 relaxes with τ = R·C1·C2/(C1 + C2) towards I·R·C1/(C1 + C2). During the preset vctrl is also tied to vmid through the ladder's Thevenin resistance (`r_ladder`), and the two-node network is solved by its two real eigenvalues. Between events vctrl is therefore v(t) = a + b·t + c1·exp(−k1·t) + c2·exp(−k2·t). vctrl and C1 are held inside 0 to vdd.

The ring's frequency f(code, vctrl, T) comes from the table. At a temperature between two table temperatures the frequencies are interpolated linearly, and a temperature outside the table stops the run. Across vctrl a parabola through the three nearest points is used, continued beyond the table with its end slope. The result is scaled by `ring_scale`, a testbench input described below. Over each interval f is linearised about the starting vctrl, f ≈ f0 + K·(v − v0), and the phase in ring cycles is φ(t) = φ0 + f0·t + K·∫(v − v0) dt, which has a closed form for the v(t) above.

The PFD is tri-state. A reference edge sets up and an fb edge sets dn, and both clear a reset width tr after the later one. The phase error of each pair is the fb edge time minus the reference edge time. The pump sources Icp·(1 + δ/2) on up and sinks Icp·(1 − δ/2) on dn, with δ = −e0/(tr + |e0|/2), so that the net charge of a pair is zero at a phase error of e0 for a reset width tr. Both e0 and tr are given at three vctrl points (`pfd_vctrl_vlo`, `pfd_vctrl_mid`, `pfd_vctrl_vhi`) and are interpolated linearly at vctrl when a pulse starts or ends, held at the end values outside the points, so the static phase error follows vctrl as the loop moves across the window. Icp is `icp_n16`, `icp_n20` or `icp_n24` as m5 and m6 select.

The dividers give their first fb edge `div_first_nN` ring cycles after div_rst falls, and then one every N ring cycles. A new N takes effect at the next fb edge. The window sets hi when vctrl is above `vhi` and lo when it is below `vlo`, at the falling reference edge, and gives neither while the bias is off.

The corrector is a first-order duty loop. From the moment dcc_eq opens with dcc_en high, each duty moves from `dcc_duty_start` towards its final value (`dcc_duty_p`, `dcc_duty_n`) with the time constant `dcc_tau`, and the common mode moves from vdd/2 to `dcc_cm`. With the corrector or the ring off both duties read 0.

## Parameter file

The model reads its parameters at run time from the file given by `+params=FILE`. Each line holds a key and its value, and `#` starts a comment. Values are in SI units, duties in percent and `div_first` in ring cycles.

| Key | Meaning |
|---|---|
| `vdd`, `f_ref` | Supply and reference frequency |
| `vlo`, `vmid`, `vhi` | Window trip points and the preset level |
| `r_filter`, `c1`, `c2` | Loop filter |
| `r_ladder` | Thevenin resistance that the preset adds in series with vmid |
| `icp_n16`, `icp_n20`, `icp_n24` | Pump current at each N |
| `pfd_vctrl_vlo`, `pfd_vctrl_mid`, `pfd_vctrl_vhi` | vctrl of the three pump points, rising |
| `pfd_offset_vlo`, `pfd_offset_mid`, `pfd_offset_vhi` | Phase error of zero net charge (fb minus reference) at each point |
| `pfd_reset_vlo`, `pfd_reset_mid`, `pfd_reset_vhi` | Reset pulse width at each point |
| `div_first_n16`, `div_first_n20`, `div_first_n24` | Ring cycles from the divider release to the first fb edge |
| `logic_delay` | Time from a reference edge to the logic's outputs at the analog blocks |
| `dcc_tau`, `dcc_duty_start`, `dcc_duty_p`, `dcc_duty_n`, `dcc_cm` | Corrector settling, starting and final duties, final common mode |
| `ring_vctrl V1 V2 ...` | The vctrl points of the ring table, 3 to 8 |
| `ring_temps T1 T2 T3` | The three table temperatures in C, rising |
| `ring T CODE F1 F2 ...` | One row for every temperature and code, with the frequency at each vctrl point |

A missing or unknown key, a value that is not a number, a short row or a missing row stops the run. The assertions then check that the window is ordered inside the supply, that every value that must be positive is, that the pump points rise, that the offset is smaller than the reset width at each point, and that every code rises with vctrl. An assertion also fails when any code's frequency does not move between the coldest and hottest table temperatures, because a table taken at one temperature has df/dT = 0 and then no ramp or wake ever needs a band step.

## Tests and figures

`python3 model/run.py PARAMS TEST` builds the model with its testbench `model_tb` and runs one test. `--simulator icarus` or `verilator` (the default) picks the simulator, `--trace FILE` writes the phase-error trace and `--n-sel` sets the N of relock and ramp (2, so N = 24, by default). No test assumes a temperature. A cold start needs `--temp T`, relock needs `--warmer FROM TO` and `--cooler FROM TO`, and the ramp takes none, since it runs between its own ends (for example `python3 model/run.py tests/cases/model_tt.txt relock --warmer 25 50 --cooler 25 0`). The command exits non-zero when the build or the run fails or a figure is missing, and prints the test's figures as `name = number`.

| Test | What it does | Figures |
|---|---|---|
| `lock_n16`, `lock_n20`, `lock_n24` | Cold start at the given temperature from C1 at 0 V with the real band search, then 400 cycles in lock. The figure is 1 when the lock flag is raised, lol is clear, the phase error stays within a 5 ps band over the next 20 pairs and the mean ring frequency is within 0.1% of N·f_ref | `lock_nN`, `lock_nN_us` |
| `relock` | Four cases: the warmer and the cooler change, each from both ends of the window. Each case holds lock for 4000 cycles at its starting temperature, moves the loop to 5 mV inside one end of the window by scaling the ring slowly, enters standby, changes to its final temperature and wakes after 10 us. The relock time runs from the wake write to the start of the run of cycles, lasting 8 us, that each give a PFD pair under 10 ps with both duties within 50 ±2% | `relock_ns` (the worst of four), `relock_hi_warmer_ns` and the other three |
| `ramp` | Cold start at −40 C, then −40 to 125 C and back at 20 C/ms (4.1 million reference cycles). The settle figure is the longest run of cycles, after the first lock, whose phase error is 10 ps or more or which give no PFD pair | `ramp_lol_count`, `ramp_settle_ns`, `ramp_band_steps` |

Both filter nodes start at 0 V, or at the voltage given by `+vc1_start=V`. `temperature`, `ring_scale` and `ref_run` are inputs of `recolo_model` that a testbench can change at any time. The model reads the temperature and the scale at every reference edge. `ring_scale` stands for any slow change in the ring's speed and is used to place the loop at an end of the window, and `ref_run` stops the reference.

The trace has one line for each PFD pair whose phase error has moved 0.1 ps, or vctrl 1 mV, since the last line, or where the code, lock or lol has changed. Each line gives the time in ns, the phase error in ps, vctrl in mV, the code, lock, lol and both duties. A four-million-cycle ramp gives about 2000 lines.

## Phase step

`step_tb` drives `recolo_analog` alone with its controls held as in the loop bench's settling run (N = 24, pump on, preset open, corrector held). It starts from `+vc1_start`, with `+start_running` setting the bias, ring and pump on from time 0, at the band `+code` and temperature `+temp`. The dividers are released at the first reference edge, which the PFD does not see, so the first PFD pair is the step set by `div_first_n24`. It prints one line `step INDEX TIME_NS ERROR_PS` for each of `+cycles` pairs. The loop bench writes its parameter file with `model_fit.step_params`, from the settling run's fitted oscillator (code, vctrl and gain), the worst seed's pump as its own charge sweep gives it (one offset and reset, held at every pump point), and the corner's filter, and compares the two responses cycle by cycle (`agreement_pct`).

## Speed

Measured with `python3 model/run.py tests/cases/model_tt.txt ramp`, one core each. Both simulators gave the same figures and the same 24,770,124 events (6.0 a reference cycle).

| Simulator | Build | Ramp, 4.13 million reference cycles | Per cycle |
|---|---|---|---|
| Verilator 5.046 | about 50 s | 22.7 s | 5.5 us |
| Icarus 13.0 | 1 s | 2345 s (39.1 min) | 568 us |

The model rows need the ramp, so the model bench should run the model in Verilator. Icarus serves the logic bench, whose cases are short and whose reset test needs four-state logic.

## Model bench

`benches/model.py` (bench `model`) measures the blocks at the corner through signoff's header and netlist, writes `model_CORNER.txt` into its run folder, runs the model's tests in Verilator from one build, and prints the model rows. The measurements come from `benches/blocks.py`, which the loop bench also calls.

Every model run starts at the corner's temperature, the header's `.temp`, which must agree with `SIGNOFF_TEMP` and with the corner in the limits. Relock moves 25 C inward from the end of −40 to 125 C where the corner sits, or both ways from 25 C at tt, and each case runs from both ends of the window. The ramp keeps its own ends. The bench fails when a temperature lies outside the ring table, and its log names the temperature of each cold start and both temperatures of each relock case.

| Corner | `lock_n16`, `lock_n20`, `lock_n24` | `relock`, warmer | `relock`, cooler | `ramp` |
|---|---|---|---|---|
| tt | 25 C | 25 to 50 C | 25 to 0 C | −40 to 125 C and back |
| ss | 125 C | 100 to 125 C | 125 to 100 C | −40 to 125 C and back |
| ff | −40 C | −40 to −15 C | −15 to −40 C | −40 to 125 C and back |

| Parameter | Measurement |
|---|---|
| `vlo`, `vhi` | Window and bias with a reference through `refbuf`, vctrl stepped by 1 mV a reference cycle through each threshold. The trip point lies midway between the last sample that left the flag clear and the first that set it |
| `vmid`, `r_ladder` | A test current into vctrl, stepped through 0, −10 and +10 uA in a transient from a supply ramp with the pump's preset closed: vctrl at zero current and the slope, which holds the ladder's Thevenin resistance and the preset switch |
| Ring table | At −40, 25 and 125 C, 12 codes at 0.24, 0.45 and 0.63 of vdd, all 14 codes in one transient for each point and temperature. log f is fitted over the code by a quartic and a step for each of the five low bits, at every temperature and point. Codes 11 and 52 check each fit, and the bench fails when either misses by more than 0.5%. A ratio to 25 C fitted as a parabola over the code, interpolated over vctrl, missed by 1.01% and then 0.55% at ss 125 C, because the linear tail moves the ratio with vctrl differently at each code and the ratio carries the bank's bit pattern |
| `icp_nN`, `pfd_offset_*`, `pfd_reset_*` | Charge against phase offset at −9, −3, 3 and 9 ps, at −40 and 125 C: nominal at every N and the four seeds at N = 24, at 0.45 vdd and at the ends of the widest seeded window (`pfd_vctrl_*`). Icp is the mean of the two ends' nominal gains at 0.45 vdd. At each point the offset and reset width are those of the seed run with the largest offset at either end. The bench prints each (`pfd_offset_vlo_ps` and so on) with its seed and temperature, and `pfd_offset_ps` and `pfd_reset_ps` are those of the point with the largest offset |
| Pump over the window | The same sweeps at the ends of the widest window under the four seeds of the ring bench's trip-point run (the lowest low trip and the highest high trip) and at 0.45 vdd, side by side. The linear loop takes Icp at every point, and the model takes the offset and reset there; the parameter file keeps Icp at 0.45 vdd |
| `div_first_nN` | `blocks.divider_wake` at the top band and vmid: ring periods from release to the first fb edge. Every later fb period must count N |
| `dcc_*` | Ring at the 6.0 GHz band with the corrector, vcp and vcn leaked to the rails, a 1 ns eq pulse, 30 ns at 1 ps steps. Each output's duty is fitted to first order from where both toggle between 30 and 70%. The model's start is the slower output's first duty, and `dcc_tau` puts the model inside 50 ±2% when that output is |
| `servo_error`, `servo_settle` | `blocks.leaked_wake` at 125 C and 0.45 vdd: the pump settles, enters standby with its sink gate set to 0 V and then to vdd, stays 400 ns in standby and wakes into 50 lone pulses, dn and up in turn, 100 ps each, against the same pulses from a pump kept enabled. `servo_settle` is the longer time from en's rise until the sink gate stays within 1 mV of the kept pump's gate at the same time, and `servo_error` the sink error of largest size over both runs. The model's sink carries that error from every rise of pump_en until `servo_settle` has passed |
| `r_filter`, `c1`, `c2` | `lpf` in the netlist at the corner's rscale and cscale |
| `logic_delay` | Assumed, 50 ps |

Bandwidth and phase margin come from the linear loop (`benches/loop_gain.py`) at every band that holds each N inside the widest seeded window, at each table temperature, so that a hold point that one comparator's offset moves past the nominal trip is covered. Icp at each hold point is the end's nominal value at that point's own vctrl, linear between the three pump points (the mean of both ends at 25 C), scaled back to rscale = 1 because R·Icp holds, and R and C are spread to ×0.8 and ×1.2 of their own values. Each seed's Icp ratio to the nominal at N = 24, taken at the same vctrl at both ends, is applied as well. Icp falls faster near vhi than a straight line from 0.45 vdd, so the interpolation takes less Icp between those points than the pump gives, which errs towards the low bandwidth and margin. The bench prints Icp at every point, end and N, and R·Icp's fall at the window's top against 0.45 vdd (`icp_fall_vhi_pct`). The jitter comes from `model/noise_budget.py` at the 6.0 GHz band nearest vmid and is an estimate. A short run of the ring with its loads gives the ring's own period, and 38 kicks of 1 fC are then timed by it, twelve cycles apart, on the three stage nodes and the tail, each read edge by edge against the same deck with every kick at zero charge over the last three cycles of its window, because a kick leaves charge on the tail node that goes on adding lag for about ten cycles. Four halved kicks, each between two full ones at the same phase and a quarter cycle apart from the next, must read within 10% of their neighbours per coulomb. Device noise comes from .noise at twelve bias points of the cycle with the stage nodes and the tail held and the output buffer's nodes frozen, swept at three points a decade through the band and at 6, 12, 18, 24, 30 and 36 GHz. Each device's noise amplitude at each bias point times the sensitivity there gives its effective sensitivity, and each harmonic of that takes the device's own density near the harmonic: the mean term the density at the offset, read in the band, where flicker enters too, and harmonic k the white density at k times 6.0 GHz. The sum stops at the sixth harmonic, the highest that twelve bias points resolve. A device behind a pole, such as the tail's mirror behind the tail device's gate, therefore enters the mean term, which converts noise near DC, with its larger in-band density. The pump, PFD, filter resistor and an assumed reference floor are added, and the budget prints each ring device's share of the ring's jitter, the tail mirror apart from the stages.

### Results

Made by the CI run of commit 4c67bd6 (`signoff run signoff/recolo.toml`, fresh clone). Schematic blocks, linear-tail ring, R1 2.55 kOhm, the model in Verilator. The rows are model figures fitted to schematic runs, and the jitter is an estimate from simulated sensitivities and device noise.

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| `lock_n16`, `lock_n20`, `lock_n24` | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1 |
| `bw_min_mhz` | 6.49 (125 C, N = 24) | 5.91 (125 C, N = 20, Kvco 1.93 GHz/V) | 6.51 | 5 or more |
| `bw_max_mhz` | 23.94 (−40 C, N = 16) | 23.55 (−40 C, N = 16) | 23.46 | 25 or less |
| `pm_min_deg` | 54.2 | 52.9 (125 C, N = 20) | 54.2 | 50 or more |
| `jitter_ps` (estimate) | 2.62 (ring 97%, nearly all thermal) | 2.54 (ring 97%) | 2.50 (ring 98%) | 4 or less |
| `relock_ns` | 488 | 736 | 356 | 1500 or less |
| `ramp_lol_count`, `ramp_settle_ns` | 0, 312 | 0, 604 | 0, 176 | 0, 1000 or less |
| `cpu_min` | 25.7 | 28.5 | 24.7 | |

With the pump's standby copy and the wake parameters `servo_error` and `servo_settle`, `signoff sim signoff/recolo.toml model --corner ss -j 1` on commit fd81d3a (model fitted to schematic runs) gave `relock_ns` 716 (692, 488, 716 and 712 ns for the high end warming and cooling and the low end warming and cooling), with a sink error of +1.16% for 34.5 ns after the pump is enabled, and took 37.0 CPU minutes. The same command at ff on commit 90c4997, whose settling measurement read the pulses' own ripple as unsettled, gave 340 ns with +2.91% held for 198.7 ns. At tt the bench was not run, and `model/run.py` with `tests/cases/model_tt.txt` gives 488 ns.

With the pump's offset and reset taken at three points, `signoff sim signoff/recolo.toml model --corner ss` on commit 56da317 (model fitted to schematic runs, pump as on main) gave offsets of −7.87 ps at vlo (172.9 mV, seed 2, 125 C, reset 42.7 ps), −3.45 ps mid-window (299.3 mV, seed 1, −40 C, 35.0 ps) and −5.70 ps at vhi (413.2 mV, seed 2, 125 C, 41.7 ps). `relock_ns` was 780 (692, 480, 780 and 708 ns), and the low end's warmer case rested at −6.58 ps at 209.9 mV, the offset interpolated there. `ramp_settle_ns` was 604, and the bench took 31.9 CPU minutes.

The rows of earlier runs, on the ring before the change, are in the history of this file; there the relock from the high end took 2604 ns at tt and 4644 ns at ff, because the fitted ring moved 11 to 14% between 25 C and either end and a 25 C change needed two band steps. On the linear-tail ring every relock needs at most one step.

In the run above the cold starts and relock ran at 25 C at every corner. Started at the corner's own temperature (`signoff sim signoff/recolo.toml model --corner ss`, and the same with `--corner ff`, on commit 271cc1b, model figures):

| Row | ss | ff |
|---|---|---|
| `lock_n16`, `lock_n20`, `lock_n24`, codes | 1, 1, 1 at 125 C, codes 48, 54, 58 | 1, 1, 1 at −40 C, codes 10, 26, 37 |
| `relock_hi_warmer_ns`, `relock_hi_cooler_ns` | 696 (100 to 125 C, code 58 to 59), 484 (125 to 100 C) | 304 (−40 to −15 C, code 37 to 38), 220 (−15 to −40 C) |
| `relock_lo_warmer_ns`, `relock_lo_cooler_ns` | 720 (100 to 125 C), 704 (125 to 100 C, code 58 to 57) | 296 (−40 to −15 C), 344 (−15 to −40 C, code 38 to 37) |
| `relock_ns` | 720 | 344 |
| `ramp_lol_count`, `ramp_settle_ns` | 0, 604 | 0, 176 |
| `jitter_ps` (estimate) | 4.17 | 3.64 |
| `cpu_min` | 26.4 | 23.3 |

At tt the plan is the one the model ran before, and `python3 model/run.py tests/cases/model_tt.txt relock --warmer 25 50 --cooler 25 0` on commit 271cc1b gives the same four figures as the testbench of commit a487420 did with that file (452, 372, 488 and 488 ns). The jitter comes from the noise budget that weights each harmonic by the density near it, and at ss it is over the 4 ps row (`doc/failures.md`).

| Fitted value | tt | ss | ff |
|---|---|---|---|
| Window trips, vmid | 210.5, 419.5, 315.0 mV | 200.4, 398.9, 300.0 mV | 221.0, 440.5, 330.7 mV |
| r_ladder | 3.13 kohm | 3.85 kohm | 2.44 kohm |
| Icp at every N | 106.9 uA | 83.7 uA | 141.4 uA |
| pfd_offset, pfd_reset | −2.76 ps (seed 1), 29.0 ps | −3.46 ps (seed 2), 42.2 ps | −2.37 ps (seed 1), 24.9 ps |
| div_first at N = 16, 20, 24 | 16.17, 20.16, 24.16 | 16.23, 20.22, 24.22 | 16.12, 20.12, 24.11 |
| Corrector: inside 50 ±2% after the 12 ns eq pulse, final duties, common mode | 7.6 ns, 50.07 and 49.60%, 342 mV | 29.1 ns, 51.14 and 48.63%, 318 mV | 4.1 ns, 49.84 and 49.76%, 356 mV |
| Ring fit, worst check code | 0.088% (125 C, vhi) | 0.18% (−40 C, vlo) | 0.14% (125 C, vmid) |

The linear loop's rows with the pump taken at each hold point, from `signoff sim signoff/recolo.toml model --corner X -j 1` at each corner on commit 7359a2a (fits to schematic runs, model linear loop):

| Figure | tt | ss | ff |
|---|---|---|---|
| Widest seeded window | 185.67 to 436.16 mV | 172.93 to 413.18 mV | 195.99 to 455.06 mV |
| Icp at the window's bottom, 0.45 vdd and top, 125 C | 111.80, 109.98, 99.20 uA | 86.54, 85.35, 76.32 uA | 147.00, 144.76, 131.88 uA |
| Icp at the same points, −40 C | 105.21, 103.91, 99.85 uA | 82.11, 82.06, 78.82 uA | 137.74, 137.98, 128.91 uA |
| R·Icp's fall at the top against 0.45 vdd, −40 and 125 C | 3.9, 9.8% | 4.0, 10.6% | 6.6, 8.9% |
| `bw_min_mhz`, `bw_max_mhz` | 5.75, 24.63 | 5.44, 23.19 | 5.87, 24.08 |
| `pm_min_deg` | 52.45 | 51.57 | 52.77 |
| `cpu_min` | 35.9 | 37.8 | 31.1 |

Icp is the same at every N to within 0.03%. The least bandwidth and margin at ss come from 125 C at N = 20 (codes 53 to 55, Kvco down to 1.95 GHz/V, hold points up to 397.6 mV with Icp down to 77.56 uA). The greatest bandwidth at tt, 24.63 MHz, comes from −40 C at N = 16, 0.37 MHz inside the limit. Every other model row met at all three corners in the same runs.

The circuit fault `tests/faults/lpf_r1_doubled.patch` enters the filter's R1 at twice its value. In the CI run of commit bcc3740 the patched copy gave `bw_max_mhz` 42.40 at tt and 42.00 at ss, so the bandwidth_high row fails with it, against 23.94 and 23.55 without it. Earlier, on the ring before the change (commit 5492523), it gave 39.10 against 21.35 at tt, with the phase margin down to 29.4 degrees and the relock up to 3068 ns.

## Parameters of the logic bench

`tests/cases/model_tt.txt` is the parameter file that the model bench wrote at tt (`signoff sim signoff/recolo.toml model --corner tt`, commit efbcda0, fits to schematic runs of the linear-tail ring), copied with a header that names that run. Its ring rows are the fitted tables at −40, 25 and 125 C; logic_delay is assumed at 50 ps, as in every model run. The logic bench gave 0 failures in 17 cases and no unknown output with it (`signoff sim signoff/recolo.toml logic`), and the drift_wrong_way fault then gave 47 failures on a patched copy.

## Output path and divider noise

`model/output_path.py` estimates the edge jitter that the output path adds at clk_p and clk_n, which no loop filters, and the edge noise that the dividers add to fb, which the loop shapes like the reference. The noise budget runs it beside the ring's kicks, in the folder `output` of its own run, adds the dividers' L(f) through the loop like the reference and the output path's L(f) at clk_p after the loop, and prints `jitter_dividers_ps`, `jitter_output_path_ps`, `jitter_clk_n_ps` (the total at clk_n) and each part as `output_jitter_*`.

The ring runs at the corner's 6.0 GHz band and vctrl, found by `ring_tuning.band_for` and `vctrl_for` as in the noise budget, with the prescaler, counter, PFD, bias and the whole corrector closed and loaded as in the analog top, and each pin loaded with 20 fF. The corrector starts from vcp = vcn at the duty pump's balance and the run is continued in 6 ns steps until neither duty moves by more than 0.1%. A 4.6 ns capture at 0.5 ps steps follows, long enough to hold one whole fb edge.

Each crossing, rising and falling, of every node on the path is then frozen at four points, from where the node has left its plateau by 10% of its swing to where it crosses vdd/2. Every gate node of the path is held at its level there, and `.noise` gives the noise current into the crossing node. An operating point with the node 1 mV higher gives its own conductance, which restores part of the charge before the crossing. The remaining charge noise over the node's charging current is the crossing's timing noise. White noise is independent from edge to edge, and each device's flicker moves the whole window.

| Part | Nodes |
|---|---|
| ring buffer | `xring.buf`, `ring_out` |
| dcc_input | `pulse` |
| dcc_chain | `xdcc_chain.square`, then `chain_p` for clk_p and `chain_n` for clk_n |
| outbuf | `xoutbuf.pre_p` and `clk_p`, `xoutbuf.pre_n` and `clk_n` |
| prescaler (fb) | `xprescaler.y1`, `xprescaler.q1`, `xprescaler.y2`, `prescaled` |
| counter (fb) | `xcounter.ya`, `xcounter.qa`, `xcounter.qab`, `fb` |

Both crossings of every node on a pin's path count. They sample the pin's phase twice a cycle, so the white part spreads up to 6.0 GHz and the 10 kHz to 100 MHz band holds about a sixtieth of it. The feedback path is the one crossing of each stage that makes the rising fb edge the PFD acts on, from the rising edge of `ring_out`, so it is sampled once a reference period. The ring buffer's two crossings in that chain are given as a part of their own, because the buffer clocks the prescaler as well as the corrector.

The corrector loop reaches the pins through vcon. Two runs of the settled circuit with the input stage's vcon forced 3 mV to either side give each pin's edge shifts per volt, and a pin's phase moves by the mean of its rising and falling shifts. vcon's noise in the closed duty loop comes from the amplifier and filter with vcp and vcn held through 1 GΩ, which give vcon's open-loop noise and its transfer from a differential current, and from the duty pump's differential white noise in each steering state. The steered current's flicker is chopped at the clock and leaves the band. The duty loop crosses over at 60 MHz at tt, so the amplifier's noise near crossover and the pump's white noise reach the band, and they give most of the output path's jitter at tt and ff.

| Function | Returns |
|---|---|
| `estimate(folder, code, vctrl, kvco)` | Runs everything above at the corner in use and returns an `Estimate` with its figures. code, vctrl and kvco are found when not given |
| `pin_noise(result, f, kind)` | L(f) at the 6.0 GHz output for each pin and part, the corrector loop included, linear, per Hz and single sideband like the budget's arrays |
| `divider_noise(result.chain, f, kind)` | L(f) of fb's edge at 250 MHz for each feedback part, for `noise_budget.shape(f, loop, reference=...)` |

f defaults to `noise_budget.grid()`, and kind `"white"` or `"flicker"` gives that part alone. `RECOLO_CORNER=tt python3 model/output_path.py --folder DIR` prints every part's jitter over 10 kHz to 100 MHz as `name = number`, with its white and flicker parts, the feedback parts after the corner's loop at N = 24 (`noise_budget.corner_loop` at the gain that `vctrl_for` gives), vcon's edge shifts and the CPU minutes. `--code`, `--vctrl` and `--kvco` skip the band search.

### Results

Made by `RECOLO_CORNER=CORNER python3 model/output_path.py --folder /tmp/output-path/CORNER` on commit 49f1a8b, one corner at a time on a shared machine. Every figure is an estimate from `.noise` on the schematic netlists and simulated slopes, integrated over 10 kHz to 100 MHz at 6.0 GHz.

| Jitter (ps rms, estimate) | tt | ss | ff |
|---|---|---|---|
| ring buffer, each pin | 0.0091 | 0.0129 | 0.0076 |
| dcc_input, each pin | 0.0072 | 0.0111 | 0.0061 |
| dcc_chain, clk_p and clk_n | 0.0217, 0.0236 | 0.0301, 0.0331 | 0.0203, 0.0212 |
| outbuf, clk_p and clk_n | 0.0037, 0.0048 | 0.0060, 0.0079 | 0.0025, 0.0032 |
| corrector loop (vcon), clk_p and clk_n | 0.0771, 0.0803 | 0.0162, 0.0185 | 0.0920, 0.0945 |
| output path at clk_p and clk_n | 0.0810, 0.0846 | 0.0386, 0.0423 | 0.0947, 0.0974 |
| flicker part of that, clk_p and clk_n | 0.0040, 0.0042 | 0.0031, 0.0032 | 0.0038, 0.0039 |
| one edge's white jitter at every offset, clk_p and clk_n | 0.192, 0.206 | 0.271, 0.294 | 0.175, 0.182 |
| fb after the loop: ring buffer, prescaler, counter | 0.0249, 0.0258, 0.0352 | 0.0342, 0.0371, 0.0545 | 0.0203, 0.0190, 0.0242 |
| fb after the loop, all parts | 0.0502 | 0.0743 | 0.0369 |
| Duty loop crossover | 60.0 MHz | 29.9 MHz | 178.8 MHz |
| CPU minutes | 5.8 | 7.0 | 6.2 |

The slowest edge on either path is the rising edge of `xdcc_chain.square`, which shares its node with `chain_n` through the pass gate (12.5 µA at its crossing at tt, about 0.21 ps of white jitter). Added in power to the noise budget's 2.62, 2.54 and 2.50 ps from the CI run of commit 4c67bd6, the output path and fb figures above move the total by less than 0.01 ps at every corner. The ring buffer's edges are counted on both paths as though apart, which overstates them slightly, since the loop takes out the part that the two paths share.
