# Recolo

Recolo is a 4.0 to 6.0 GHz integer-N charge-pump PLL for the PHY of a wide stacked-memory interface, designed on the ASAP7 predictive FinFET kit at 0.7 V. It multiplies a 250 MHz reference by N = 16, 20 or 24, and a pulse-width control loop after the oscillator holds the complementary output clock at 50% duty, because the PHY clocks data on both edges. Every analog block is a hand-written SPICE subcircuit in `spice/`, and the analog top is `spice/recolo.sp`.

```
ref ──► refbuf ──► pfd ──► pump ──► vctrl ──► ring ──┬──► prescaler ──► counter ──► fb ──► pfd
250 MHz                                │ lpf         │       ÷4           ÷4/5/6
                                       └──► window ──┼──► hi, lo ──► logic
                                                     │
                                                     └──► dcc_input ──► dcc_chain ──► outbuf ──► clk_p, clk_n
                                                             ▲ vcon                                 │
                                                          dcc_ota ◄── dcc_filter ◄── dcc_pump ◄─────┘
```

The PFD is two TSPC flops, with weak holders on their armed nodes, and a NAND-and-delay reset. The pump steers 100 uA at every N, and an amplifier servos its sink so that the sink equals the source at the control voltage whatever the mirrors' mismatch. Its amplifier's pair and mirror are each eight repeated devices, so that their offsets average, and its sink is wide enough to stay in range down to the window's low trip; the worst seed's static offset is then within 4.2 ps at the window's ends and middle at every corner and both wire loads. In standby the pump's cells are opened at their supply, its servo's amplifier is cut off, and a copy of the source and sink at 1/8 of the source's fins holds the sink gate at its level, so the wake does not depend on how long standby lasted. The oscillator is a three-stage inverter ring of 90 nm devices with a 64-band binary switched-capacitor bank on each stage. Its tail current is linear in vctrl: a degenerated vctrl branch and a resistor-set branch are mirrored at 5 into one tail device that stays saturated, so the loop gain Icp·Kvco/N holds within 2.22 to 1 over bands, N and corners (`doc/loop_gain.md`). The duty corrector follows "1~99% Input Duty 50% Output Duty Cycle Corrector" (H.-Y. Huang, C.-M. Liang and W.-M. Chiu): a pseudo-NMOS control input stage, mutually corrected chains with phase blending, a combined charge pump with a common-mode loop that senses the output pins, a differential Miller filter with bypass capacitors, and a simplified complementary OTA. In standby a 2 MΩ divider holds the filter's nodes, and the strong equaliser acts only in the wake pulse.

The duty corrector is also carried to IHP SG13G2 at 1.2 V, where it serves 1.0 to 1.5 GHz: the same function and architecture with its own sizes and its own bias, in `spice/sg13g2/`, joined by `spice/sg13g2/dcc_top.sp`, and judged by `signoff/dcc_sg13g2.toml`. Each leaf is drawn by a short KLayout script with the kit's PCells (`layout/sg13g2/`), and `signoff` judges every row on the extracted leaves.

The logic in `rtl/` is synthesisable SystemVerilog (registers, start-up sequencer, band search, lock and loss-of-lock detector, standby controller and drift tracking), and `model/` holds the real-number model of the analog top around the same logic, with its noise budget.

## Results

The latest CI run, on a fresh clone of commit 293cb16 with an empty HOME, alone on 8 cores, passed (exit 0) in 93.1 minutes: `signoff/dcc_sg13g2.toml` SIGNOFF PASS in 19 minutes (spec 6 of 6 in 19.1), then `signoff/recolo.toml` SIGNOFF PASS in 71 minutes (spec 26 of 26 in 44.8, faults 4 of 4 in 27.2), with at most 8 ngspice runs at once (a sampler counted them every 2 s); the datasheet's tables come from that run. That is over the 30-minute aim (signoff/pending, ci_time) and inside the 120-minute limit.

Every ASAP7 figure below is from the schematic netlists in ngspice 45 (no ASAP7 block is laid out), the model fitted to them, or the routed logic, and unless named otherwise from one run: the CI run of commit 293cb16 on a fresh clone on 2026-12-24 (`.ci/run` with an empty HOME, alone on 8 cores), logs in `build/signoff/recolo/spec/BENCH/POINT/command.log` of that clone; every row's figure at every corner is the same as in the CI run of commit ca71872, to the digits below. Against the release check of commit 146d1d2, the run before the benches were shortened, duty_wide_low at ff, 6.0 GHz and 75% input reads 49.52% again, with the corrector's ff runs back at 2 ps; the pump, window and reference drive have changed since, so the loop and model rows moved with the design (static phase error 1.93 to 2.76 ps against 2.91 to 3.07 ps, bandwidth_high 22.47 to 23.68 MHz against 23.19 to 24.63 MHz). Every loop run integrates with the trapezoidal rule at every corner, with the reference driven through a kit inverter on the bench's supply. Model figures are marked as such; the jitter is an estimate from simulated sensitivities and device noise, not a noise simulation.

| Row | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| lock_typical, lock_corners (loop.locked) | 1 | 1 | 1 | 1 | loop: settling run and ten-cycle transistor run |
| phase_error (static, worst seed on the PFD and pump) | 2.49 ps | 1.93 ps | 2.76 ps | 30 ps | loop, settling run |
| power at 6.0 GHz, corrector included | 1.27 mW | | | 24 mW at tt | loop, ten-cycle transistor run |
| model_agreement | 2.96% | 3.57% | 1.90% | 20% | loop, settling run against the model (model) |
| reference_spur (stretch), from vctrl's 250 MHz ripple through the measured gain | −69.9 dBc | −73.6 dBc | −66.4 dBc | −35 dBc | loop, settling run (transistor pump, PFD and filter, fitted oscillator), last 19 cycles in lock |
| lock_n16, lock_n20, lock_n24 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1 | model: cold start with the band search, at the corner's temperature |
| bandwidth_low, bandwidth_high (over bands, N, −40 to 125 °C, Icp at each hold point and seed, R and C ×0.8 and ×1.2) | 5.76, 23.68 MHz | 5.44, 22.47 MHz | 5.85, 22.78 MHz | 5 to 25 MHz | model, linear loop on fitted tables |
| phase_margin (least) | 52.48° | 51.59° | 52.71° | at least 50° | model, linear loop |
| jitter at clk_p, 10 kHz to 100 MHz at 6.0 GHz (estimate) | 2.26 ps | 2.43 ps | 1.94 ps | at most 4 ps | model noise budget (estimate) |
| relock after a 25 °C change in standby, with the pump's measured wake | 480 ns | 712 ns | 344 ns | at most 1500 ns | model |
| ramp_flags, ramp_settle (−40 to 125 °C at 20 °C/ms both ways) | 0, 308 ns | 0, 600 ns | 0, 176 ns | 0, at most 1000 ns | model |
| range_low (slowest band at the low trip point), −40 / 25 / 125 °C | 2.05 / 2.07 / 2.11 GHz | 1.31 / 1.34 / 1.39 GHz | 3.22 / 3.21 / 3.23 GHz | at most 4.0 GHz | ring |
| range_high (fastest band at the high trip point), −40 / 25 / 125 °C | 10.69 / 10.05 / 9.25 GHz | 9.35 / 8.79 / 8.14 GHz | 11.88 / 11.11 / 10.16 GHz | at least 6.0 GHz | ring |
| band_overlap (least, narrowest window of four seeds), −40 / 25 / 125 °C | 15.38 / 11.03 / 5.96% | 13.71 / 9.41 / 3.42% | 16.64 / 12.68 / 7.52% | at least 3% | ring |
| duty_low, duty_high (4.0 and 6.0 GHz, 35 to 65% at the input pin, four seeds, both presets, both outputs) | 49.36 to 50.73% | 49.25 to 51.17% | 49.58 to 50.51% | 48 to 52% | corrector |
| duty_wide_low, duty_wide_high (25 and 75% at the input pin, stretch) | 49.37 to 50.67% | 49.26 to 50.92% | 49.52 to 50.49% | 48 to 52% | corrector |
| logic_failures, logic_cases, logic_unknowns | 0, 18, 0 | | | 0, at least 8, 0 | logic (model at the tt parameters of `tests/cases/model_tt.txt`) |
| flow_violations, flow_setup, flow_hold (worst of the slow and fast corners, 5% derate) | 0, 0.789 ns, 0.017 ns | | | 0, at least 0, at least 0 | flow, routed logic |

The corrector bench sets its source in a short first run so that the input pin sees the asked duty within 0.2%, and every point was measured.

Extra figures of the release check of commit 146d1d2 (the loop bench's preset now reads the ring at 3 ps steps: band 51 and 313.0 mV at tt, 58 and 302.2 mV at ss in `signoff sim` runs of the shortened bench on 2026-12-23):

| Figure | tt | ss | ff |
|---|---|---|---|
| Standby supply power (budget 0.15 mW at tt), with the pump's standby copy | 0.095 mW | 0.081 mW | 0.128 mW |
| Band code holding 6.0 GHz, and its preset vctrl | 51, 312.1 mV | 58, 300.7 mV | 37, 329.6 mV |
| Oscillator gain at 6.0 GHz, from tuning decks read 4 ns after each step | 4.69 GHz/V | 3.10 GHz/V | 5.41 GHz/V |
| fb's mean period against the reference's in the ten-cycle run, which starts with fb lagging | −513 ppm | −364 ppm | −560 ppm |
| vctrl ripple at 250 MHz in the settling run's lock window | 34 µV | 35 µV | 44 µV |
| Output rise and fall, 20 to 80% into 20 fF (corrector bench, every point) | 6.6 to 13.7 ps over the corners | | |
| Ring supply sensitivity near 6.0 GHz, 25 °C | 81 MHz per 10 mV | 99 MHz per 10 mV | 69 MHz per 10 mV |
| Ring's share of the jitter power (estimate), and within the ring the tail's reference, Ntail and the stages | 96.0%: 84.5, 6.9, 7.7% | 96.2%: 68.7, 8.3, 22.0% | 95.8%: 88.5, 6.0, 4.9% |
| R·Icp at the top of the widest seeded window against 0.45 vdd, 125 °C (model bench) | −9.8% | −10.6% | −8.9% |
| Bench CPU minutes: loop, model (8 cores shared, beside make wires runs) | 16.7, 48.5 | 16.9, 51.6 | 17.8, 48.2 |

Every transistor row was also run with every local wire load doubled (`make wires` on commit b4a54be for the ring rows, and the model, loop and corrector rows again on a68ffed after the mends in `doc/failures.md`; `doc/wire_loads.md`): every row holds at 0.30 fF (band_overlap at ss 125 °C 3.47% against 3.42% at 0.15 fF, static phase error up to 3.94 ps, duty 49.04 to 51.35% over every point, least bandwidth 5.47 MHz, least phase margin 51.68°, jitter at most 2.37 ps (estimate), relock at most 728 ns). Two mends came from it: the duty amplifier's Cout is 90 fF, from 60, which damps a per-cycle ring of the duty loop seen at ff, 4.0 GHz and 75% input; and a pump charge sweep whose zero charge lies beyond its offsets is swept again further out (seed 2 at ss, 125 °C, vlo: -9.97 ps). Each block's shortest bench was run at the four crossings of the specification's ranges (`make crossings` on a68ffed, `doc/crossings.md`): every block works and every row is met, except that the window's trip measurement stops at ff, 125 °C and 0.665 V, where its lo comparator chatters within 1 mV of vlo (signoff/pending).

The loop gain Icp·Kvco/N over the ring tables at tt 25 °C, ss 125 °C and ff −40 °C spans 2.22 to 1 (3.00 with Icp at ×0.85 and ×1.15) against the budget of 3.5 to 1 (`doc/loop_gain.md`, schematic tables). Over −40 to 125 °C at every corner the model bench's linear loop gives the bandwidths above; with R1 at 2.65 kΩ its greatest was 25.10 MHz at tt, so R1 is now 2.55 kΩ (`doc/loop_gain.md`).

The whole transistor loop, every block on transistors from the 200 ps phase step for 607 ns, was run at each corner with `make whole CORNER=X` on commit 482e6c5 (schematic, three corners side by side on a machine shared with other simulations). It locked at every corner, and the model, started from the same state, followed it within the agreement row. The doubled wire loads and the whole loop were run before the pump's resizing (commit 80ac6c8), the window's buffered latch (226d224) and the reference's kit inverter (d2d1e9d); `make crossings` was run again on 3d78204, after the last two, and the model rows at ss at both wire loads on 445cca0, after all three (`doc/design_review.rst`, entry 38).

| Figure | tt, 25 °C | ss, 125 °C | ff, −40 °C |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| Static phase error | 2.62 ps | 3.97 ps | 1.95 ps |
| Output period against 1/6.0 GHz over the lock window | +2.8 ppm | +7.0 ppm | +2.3 ppm |
| Supply power | 1.27 mW | 0.98 mW | 1.75 mW |
| Duty at clk_p and clk_n | 49.83%, 49.87% | 49.86%, 49.91% | 49.80%, 49.84% |
| Reference spur, from vctrl's ripple over the last 19 cycles in lock | −69.8 dBc | −73.3 dBc | −66.5 dBc |
| Model agreement (largest difference, share of the step) | 3.03% | 2.56% | 1.97% |
| Band, preset vctrl from the tuning fit, and vctrl held in lock | 51, 312.10, 312.09 mV | 58, 300.75, 300.73 mV | 37, 329.64, 329.63 mV |
| Wall time of the whole run, and of the bench | 61.3, 68.0 minutes | 59.2, 65.6 minutes | 61.7, 68.8 minutes |

The vctrl that each whole loop holds lies within 0.02 mV of the tuning fit's, so the fitted oscillator and the transistor ring in the loop agree within 0.001% in frequency at every corner. Before the tuning deck read each point 4 ns after its step, the ss whole loop held 300.7 mV against a fit of 308.5 mV, about 0.6% apart (`doc/failures.md`).

The settling run is the closed loop with refbuf, pfd, pump, lpf, bias and window on transistors, and the ring, prescaler and counter replaced by a behavioural oscillator whose frequency and gain are fitted at the corner by the ring tuning measurement (`benches/behavioural/osc_div.sp`). The ten-cycle transistor run holds all fifteen blocks on transistors and starts in lock with fb lagging 20 ps more than the settling run's static error. `make lock` runs both, and `doc/lock_tt.png` shows the settling run's phase error and vctrl (drawn by `make lock` on commit 371c8c9, on the ring as built).

![Phase error and vctrl against time, settling run at tt](doc/lock_tt.png)

The tuning curves below are every band code at the window's narrowest trip points under the four seeds at tt 25 °C, from the ring bench (`RECOLO_TUNING_PLOT=doc/ring_tuning_tt.png signoff sim signoff/recolo.toml ring --corner tt --at temp=25`, the ring with its loads, schematic).

![Ring tuning curves at tt](doc/ring_tuning_tt.png)

### The duty corrector on IHP SG13G2

The seven leaves are drawn on IHP SG13G2 (`layout/sg13g2/`, one KLayout script a leaf with the kit's PCells) and each passes the kit's DRC deck with no error, LVS against its schematic and parasitic extraction in `signoff run signoff/dcc_sg13g2.toml`. `dcc_top` places the leaf GDS and draws the straps between them, and its nets carry twice their straps' capacitance in the deck (`spice/sg13g2/dcc_top_straps.sp`). The top's own DRC and LVS pass too (`make top_check` on commit 4f2d29a, outside CI). The pictures below are drawn from the GDS by `make pictures`.

These figures are from the extracted netlists, in the SG13G2 half of the CI run of commit 293cb16 on a fresh clone with an empty HOME, alone on 8 cores, where `signoff/dcc_sg13g2.toml` ran before `signoff/recolo.toml` and gave SIGNOFF PASS (drc, lvs and pex 7 of 7, spec 6 of 6 in 19.1 minutes, faults 1 of 1). The schematic column is `signoff sim signoff/dcc_sg13g2.toml corrector --schematic` on commit b81173e, alone on 8 cores. Every row is met at tt, ss and ff under four seeds, the stretch rows too.

| Row | Corner | Schematic (b81173e) | Extracted (293cb16) | Limit |
|---|---|---|---|---|
| duty_low, duty_high (1.0 and 1.5 GHz, 35 to 65% at the input pin, four seeds, both presets, both outputs) | tt | 49.14 to 50.58% | 49.24 to 50.69% | 48 to 52% |
| | ss | 49.22 to 50.37% | 48.79 to 51.37% | |
| | ff | 49.58 to 50.38% | 49.53 to 50.49% | |
| duty_wide_low, duty_wide_high (25 and 75%, stretch) | tt | 49.28 to 50.36% | 49.25 to 50.61% | 48 to 52% |
| | ss | 49.07 to 50.63% | 49.43 to 51.15% | |
| | ff | 49.11 to 50.67% | 49.07 to 50.96% | |
| wake from filter nodes leaked to the rails | tt, ss, ff | 92.4, 165.1, 76.3 ns | 94.4, 163.6, 77.3 ns | at most 400 ns |
| power at 1.5 GHz and 50% input, 20 fF loads | tt | 0.564 mW | 0.588 mW | at most 1.0 mW |
| standby current, −40 / 125 °C | tt | 0.55 / 0.74 µA | 0.48 / 0.74 µA | at most 5 µA |
| | ss | 0.39 / 0.60 µA | 0.40 / 0.54 µA | |
| | ff | 0.66 / 1.32 µA | 0.65 / 1.31 µA | |

The pump's four steering switches are 0.5 µm long (commit b81173e), from 0.13: seed 4's switch threshold mismatch had set the duty at ss (52.12% at 25% input on the extracted netlists in the CI run of 23d8bbc), and on the schematics the duty at ss went from 48.21 to 51.19% (CI run of d58c5d0) to 49.22 to 50.37% with them (`doc/failures.md`). The extraction still moves duty_high at ss from 1.63% of margin to 0.63%: the pump's drawn couplings first moved every seed by 1.2 to 1.4%, which `doc/failures.md` traces and mends, and the rest is spread over the other leaves. Magic writes a device of several fingers as one device a finger, so those devices draw new offsets on the extracted netlist, with the same sigma over the whole width. The datasheet gives each row's margin and its move at every corner. The bench used 148 CPU minutes in all (at most 7.9 a point) at 10 ps steps, and its points took up to 7.3 minutes of wall time, inside half of their 15-minute time-out; the configuration's 19 minutes are over the plan's 15 (signoff/pending).

At the crossings that the corners leave out (`make crossings_sg13g2` on commit b81173e, on the extracted netlists, `doc/crossings_sg13g2.md`, 18 minutes on 8 cores) every point ended and every row is met: duty 49.44 to 50.76% at 35 to 65% input (49.29 to 51.08% at 25 and 75%) at ss, 125 °C with best-case passives; 48.54 to 51.45% (48.90 to 51.14%) at ff, −40 °C with worst-case passives, where the bench's balance sweep now starts at 0.15 vdd, under seed 3's balance; and 48.88 to 51.41% (48.68 to 51.60%) at ff, 125 °C and 1.14 V.

| Leaf | Area (µm²) |
|---|---|
| dcc_input | 31.6 |
| dcc_chain | 47.6 |
| dcc_pump | 66.4 |
| outbuf | 105.8 |
| dcc_ota | 201.4 |
| dcc_bias | 226.1 |
| dcc_filter | 2109.4 |
| dcc_top, placed and strapped | 6521.1 (93.64 by 69.64 µm) |

![dcc_top on IHP SG13G2](doc/layout_dcc_top.png)

## Simulation cost and the two-run form

A 20 ns run of the whole transistor loop at tt (the probe run of `benches/loop.py`) costs 6.67 us per device evaluation at 3.16 iterations a time point on an idle machine (287 transistors, before the PFD's holders), with the time step held at 1 ps by the 6 GHz ring, and 7.30 us with 294 transistors in the `make lock` run above, which shared the machine with other simulations. That projects the whole run of about 460 ns at 52.8 and 59.5 minutes at tt, and the ss run projected 75.7 minutes, over the 30 minutes allowed for one corner. The whole run at tt took 59.3 minutes when made. CI therefore uses the two-run form at every corner, and the whole transistor run stays a make target (`make whole`). The settling run took 13.3 minutes at tt and 14.1 at ss before it was shortened.

Every ngspice run takes one of the machine's slots (`benches/sim.py`, one flock'd file under /tmp a core, shared by every bench, its thread pools, signoff's corners side by side and the fault copies), and the flow takes two for its two cores, so a sign-off never runs more ngspice at once than there are cores; a bench's own pool only queues for slots. The CI run of 7f1bdae, before the slots, had about 30 ngspice runs on 8 cores and failed after 158 minutes with time-outs. The last whole CI run, on a fresh clone of commit 293cb16 with an empty HOME and alone on 8 cores, took 93.1 minutes: tests 1.7, then `signoff/dcc_sg13g2.toml` in 19 (spec 19.1, 148 CPU minutes of the SG13G2 corrector), then `signoff/recolo.toml` in 71: spec 26 of 26 items in 44.8, faults 4 of 4 in 27.2 (the lpf fault reruns the model bench at every corner), with at most 8 ngspice runs at once (a sampler counted them every 2 s). Each recolo bench's CPU minutes in that run, and its longest wall time (from its log files' times):

| Bench | tt | ss | ff | Wall time, most of any point | Time-out |
|---|---|---|---|---|---|
| model | 45.3 | 48.3 | 52.4 | 23.5 minutes (ff; 20.3 at tt and ss) | 40 |
| loop | 13.0 | 12.7 | 16.7 | 20.2 minutes (ff) | 60 |
| ring, each of three temperatures | 3.12 to 3.21 | 3.98 to 4.15 | 2.79 to 3.16 | 4.4 minutes | 30 |
| corrector, each of ten points | 2.33 to 4.22 | 3.20 to 5.28 | 2.30 to 5.64 | 5.1 minutes | 15 |
| flow | 8.2 | | | 5.7 minutes | 20 |
| logic | 0.8 | | | 0.9 minutes | 30 |

The spec check's benches took 331 CPU minutes in all (model 146, corrector 103, loop 42, ring 31, flow 8), so the spec check is bound by CPU, and the faults check reruns the model bench at every corner for the lpf fault, two at a time. Every bench but the model ended within half of its time-out; the model bench took 20.3 to 23.5 of its 40 minutes (signoff/pending, model_bench_half_timeout). The benches were shortened where their figures allowed: servo settles and standby runs of the model bench at 100 ps steps, its leaked wake's pulses at 5 ps (2 ps where 5 ps stops), its divider at 2 ps and the output path's settles at 3 ps; the loop bench's settling run at up to 10 ps with tight charge and truncation tolerances (175 s of analysis at tt in a `signoff sim` run, from 438 s) and its tuning, probe and ten-cycle runs at 3 ps (2 ps where 3 ps stops); the corrector's preset and wake runs at 3 ps (2 ps at ff, where the edges are about 7 ps), with the two presets of a seed side by side; the ring's slower codes at 3 ps in a deck of their own and an unsettled step run again alone. What was tried and not kept is in `doc/failures.md`. The model, corrector and CI time figures stay on the pending list (model_bench_cost, corrector_cost, ci_time): ten corrector points took over 4 CPU minutes in this run, against none in the CI run of ca71872.

The flow rows come from the routed logic in the same run: no route violation (flow_violations, at most 0), a worst setup slack of 0.789 ns (flow_setup, at least 0) and a worst hold slack of 0.017 ns (flow_hold, at least 0), with a 5% derate at both corners. `flow/README.md` gives the constraints, both corners' figures and the routed layout.

## Using the project

You need ngspice 45 with OSDI, the ASAP7 and IHP SG13G2 kits in `$PDK_ROOT`, Python 3.11, OpenROAD-flow-scripts in `$FLOW_HOME` with Yosys, OpenROAD and KLayout for the logic flow, and `signoff`, the sign-off command installed on the design machine. `signoff` runs the project's benches at every corner and holds each figure to the specification's limits. Only a last line of `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make lock` | The main job: installs the Python packages, runs the loop bench at tt through `signoff sim`, prints each row it judges (lock_typical, lock_corners, phase_error, power, model_agreement and the stretch row reference_spur), and draws `doc/lock_tt.png` |
| `make test` | Installs the Python packages and runs the tests of the measurement code |
| `make whole CORNER=X` | The whole transistor loop at corner X, tt by default (about an hour) |
| `make wires` | Every transistor row at tt, ss and ff with every local net's wire load at 0.15 and at 0.30 fF, written to `doc/wire_loads.md` (outside CI, about two hours on 8 cores) |
| `make crossings` | Each block's shortest bench at slow process and -40 °C, fast process at 125 °C and 0.665 V, and slow and fast transistors with R and C at ×0.8 and ×1.2, written to `doc/crossings.md` (outside CI) |
| `make crossings_sg13g2` | The SG13G2 corrector bench at ss with best-case passives at 125 °C, ff with worst-case passives at −40 °C, and ff at 125 °C and 1.14 V, every point of its rows, written to `doc/crossings_sg13g2.md` (outside CI) |
| `make datasheet RUN=DIR NAME="..." [SG13G2_RUN=DIR SG13G2_NAME="..."]` | Fills the datasheet's tables and duty plot from the `signoff` output folder DIR, naming the run as NAME, and the corrector's table of both kits from the SG13G2 configuration's folder |
| `make signoff` | `signoff run signoff/recolo.toml`, every row at every corner |
| `make layout` | Draws the SG13G2 corrector's seven leaves and its top into `build/layout/` (GDS, never committed) and writes the top's strap loads; CI runs it before the sign-off |
| `make pictures` | Draws `doc/layout_*.png` from the GDS in `build/layout/` |
| `make top_check` | DRC and LVS of the drawn `dcc_top` against the leaves' schematics, through a configuration in `build/top_check/` (outside CI, because `signoff/dcc_sg13g2.toml` lists the leaves alone) |

The release check, `signoff run signoff/recolo.toml --release`, was run once on a fresh clone of commit 9a0a2eb with an empty HOME: every one of the 26 spec items and the 4 faults passed, in 61.0 minutes of wall time, and its verdict was SIGNOFF PASS. It was run again on a fresh clone of commit c15659e: its spec check passed all 26 items, and its faults check stopped with "signoff itself failed" when the disk filled, so its verdict was SIGNOFF FAIL after 80.4 minutes. It was run again on a fresh clone of commit 146d1d2, the design as it stands: spec 26 of 26 items in 56.6 minutes, faults 4 of 4 in 30.1 minutes, SIGNOFF PASS, exit 0. The release bars judge the specification's rows; the project's own open items stay on signoff/pending.

CI (`.ci/run`) installs what it uses, runs `make layout` and `make test`, runs `signoff run` whole on every configuration in `signoff/` one after the other (`dcc_sg13g2.toml`, then `recolo.toml`), so that the points of one never queue for slots behind the other's benches under their time-outs, prints each log as its run ends, fails if either fails, prints `signoff/pending`, and ends with every configuration's exit code, failed checks and verdict.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One subcircuit per block, and the analog top `recolo.sp` |
| `spice/sg13g2/` | The duty corrector's seven leaves on IHP SG13G2, `dcc_top.sp`, which joins them, and `dcc_top_straps.sp`, the top's strap loads written by `layout/sg13g2/dcc_top.py` |
| `layout/sg13g2/` | One KLayout script a leaf, `dcc_top.py` (places the leaves and draws the straps), `kit.py` (the kit's PCells and layers) and `pictures.py` |
| `benches/loop.py` | Closed-loop bench (`signoff` bench `loop`): settling run and ten-cycle transistor run, standby power, agreement with the model |
| `benches/ring.py` | Ring bench: window trip points under four seeds, every band code at both trip points, range, overlap, supply sensitivity |
| `benches/corrector.py` | Corrector bench on either kit (`--kit sg13g2`): the input pin's duty trimmed, four seeds from presets on both sides of balance, duty, common mode, settling, standby current, wake from leaked nodes, power |
| `benches/model.py` | Model bench: block measurements at the corner, the fitted parameter file, the model rows and the jitter estimate |
| `benches/logic.py` | Logic bench: the self-checking testbench `tb/logic_tb.sv` around the model, and the reset test in Icarus |
| `benches/flow.py` | Flow bench: the logic through the stock OpenROAD flow, route violations and the worst setup and hold slack of the slow and fast corners |
| `benches/blocks.py` | Block characterisation that the loop and model benches both call: PFD and pump charge sweeps with seeds, divider and pump wake, ring tables, window trips |
| `benches/loop_gain.py` | Linear loop over ring tables: loop gain spread, bandwidth, phase margin, band-step settling, filter derivation |
| `benches/ring_tuning.py`, `benches/ring_tables.py` | Band search, tuning measurement and tables of the ring with its loads |
| `benches/plot_tuning.py` | Draws the tuning curves |
| `benches/datasheet.py` | Fills the generated tables of `doc/datasheet.md` and draws `doc/duty_transfer.png` from a `signoff` output folder |
| `benches/measure.py` | Edge, phase-error, lock, duty, power and correction measurements |
| `benches/sim.py` | Deck assembly for either kit, seeded mismatch (on SG13G2 from each device's nets and area), and ngspice runs, each in one of the machine's slots |
| `benches/behavioural/` | Behavioural stand-ins, used to close the loop first and as the fitted oscillator of the settling run |
| `rtl/` | The logic |
| `flow/` | The logic's flow settings, constraints and run script, and the script that draws `doc/logic_layout.png` |
| `model/` | The real-number model, its parameter reader and fit, and `noise_budget.py` |
| `doc/datasheet.md` | The datasheet for the PHY integrator: pins, registers, operation, electrical characteristics and what is pending |
| `doc/bring_up.md` | The loop closed on stand-ins, then one block at a time on transistors |
| `doc/loop_gain.md` | The loop gain over the measured tuning curves, and the ring change that holds it |
| `signoff/` | The locked limits, the configuration and the pending list |
| `doc/design_review.rst` | Faults found in the plan, their fixes and the tests that cover them |
| `doc/failures.md` | Design failures met, with cause and fix |
| `tests/` | Tests of the measurement code, the model and the logic; `tests/cases/` holds the inputs written for them, and `tests/faults/` the planted faults |
