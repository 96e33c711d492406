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

The PFD is two TSPC flops, with weak holders on their armed nodes, and a NAND-and-delay reset. The pump steers 100 uA at every N, and an amplifier servos its sink so that the sink equals the source at the control voltage whatever the mirrors' mismatch. In standby the pump's cells are opened at their supply and its servo's state is held, so the loop wakes where it stopped. The oscillator is a three-stage inverter ring of 90 nm devices with a 64-band binary switched-capacitor bank on each stage. Its tail current is linear in vctrl: a degenerated vctrl branch and a resistor-set branch are mirrored at 20 into one tail device that stays saturated, so the loop gain Icp·Kvco/N holds within 2.22 to 1 over bands, N and corners (`doc/loop_gain.md`). The duty corrector follows "1~99% Input Duty 50% Output Duty Cycle Corrector" (H.-Y. Huang, C.-M. Liang and W.-M. Chiu): a pseudo-NMOS control input stage, mutually corrected chains with phase blending, a combined charge pump with a common-mode loop that senses the output pins, a differential Miller filter with bypass capacitors, and a simplified complementary OTA. In standby a 2 MΩ divider holds the filter's nodes, and the strong equaliser acts only in the wake pulse.

The logic in `rtl/` is synthesisable SystemVerilog (registers, start-up sequencer, band search, lock and loss-of-lock detector, standby controller and drift tracking), and `model/` holds the real-number model of the analog top around the same logic, with its noise budget.

## Results

All figures are from the schematic netlists in ngspice 45 (no layout exists), made on 2026-12-20. The tt column is the `make lock` run (`signoff sim signoff/recolo.toml loop --corner tt`, logs in `build/signoff/recolo.sim.loop/spec/loop/tt/`); ss is `signoff sim signoff/recolo.toml loop --corner ss` on the same design; ff is the same command at ff on the design before the PFD's holders were added (commit 9b2e6bb). Each row names its run. Rows not listed here are open, and `signoff/pending` gives the reason for each.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lock at N = 24 (loop.locked) | 1 | 1 | 1 | 1 | settling run, fitted oscillator and dividers |
| Static phase error | 2.67 ps | 3.61 ps | 2.52 ps | 30 ps | settling run |
| Phase step at the start | 200.3 ps | 200.6 ps | 198.9 ps | 200 ps | settling run |
| Ring cycles in ten reference cycles | 240 | 240 | 240 | 240 | ten-cycle transistor run |
| Correction of a lagging fb, on vctrl | +48.3 uV/ps | +38.1 uV/ps | +33.8 uV/ps | positive | ten-cycle transistor run |
| Supply power at 6.0 GHz, corrector included | 1.16 mW | 0.78 mW | 1.81 mW | 24 mW at tt | ten-cycle transistor run |
| Output duty, clk_p and clk_n | 49.57%, 50.23% | 51.95%, 47.86% | 49.74%, 50.06% | 50 ±2% (extra figure here; judged by the corrector bench, not built) | ten-cycle transistor run, 40 ns |
| Corrector common mode | 343 mV | 325 mV | 356 mV | near vdd/2 (extra figure) | ten-cycle transistor run |
| Band code holding 6.0 GHz nearest vmid | 53 | 62 | 34 |  | ring tuning measurement |
| vctrl preset | 337.4 mV | 300.7 mV | 329.9 mV |  | ring tuning measurement |
| Oscillator gain at 6.0 GHz | 3.39 GHz/V | 2.85 GHz/V | 5.70 GHz/V |  | ring tuning measurement |
| Slowest band at vlo, fastest band at vhi | 2.115, 8.484 GHz | | | at most 4.0, at least 6.0 GHz (rows range_low and range_high, judged by the ring bench, not built) | ring tuning curves, `doc/ring_tuning_tt.txt` |
| Band step and vctrl range at code 53 | 2.9%, 13.4% | | |  | ring tuning curves |

The whole transistor loop, every block on transistors for all 456 ns, was run once at tt with `make whole` (commit 9b2e6bb, before the PFD's holders): it locked with a static phase error of 2.35 ps, a step of 199.9 ps, 1.19 mW, duties of 49.87% and 49.92% and a common mode of 342 mV, and took 59.3 minutes.

The settling run is the closed loop with refbuf, pfd, pump, lpf, bias and window on transistors, and the ring, prescaler and counter replaced by a behavioural oscillator whose frequency and gain are fitted at the corner by the ring tuning measurement (`benches/behavioural/osc_div.sp`). The ten-cycle transistor run holds all fifteen blocks on transistors and starts in lock with fb lagging 20 ps more than the settling run's static error. `make lock` runs both, and `doc/lock_tt.png` shows the settling run's phase error and vctrl.

![Phase error and vctrl against time, settling run at tt](doc/lock_tt.png)

The tuning curves below are every band code at the window's narrowest trip points under the four seeds at tt 25 °C, from the ring bench (`RECOLO_TUNING_PLOT=doc/ring_tuning_tt.png signoff sim signoff/recolo.toml ring --corner tt --at temp=25`, the ring with its loads, schematic).

![Ring tuning curves at tt](doc/ring_tuning_tt.png)

## Simulation cost and the two-run form

A 20 ns run of the whole transistor loop at tt (the probe run of `benches/loop.py`) costs 6.67 us per device evaluation at 3.16 iterations a time point on an idle machine (287 transistors, before the PFD's holders), with the time step held at 1 ps by the 6 GHz ring, and 7.30 us with 294 transistors in the `make lock` run above, which shared the machine with other simulations. That projects the whole run of about 460 ns at 52.8 and 59.5 minutes at tt, and the ss run projected 75.7 minutes, over the 30 minutes allowed for one corner. The whole run at tt took 59.3 minutes when made. CI therefore uses the two-run form at every corner, and the whole transistor run stays a make target (`make whole`). The settling run took 13.3 minutes at tt and 14.1 at ss.

## Using the project

You need ngspice 45 with OSDI, the ASAP7 kit in `$PDK_ROOT`, Python 3.11, and `signoff`, the sign-off command installed on the design machine. `signoff` runs the project's benches at every corner and holds each figure to the specification's limits. Only a last line of `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make lock` | The main job: installs the Python packages, runs the loop bench at tt through `signoff sim`, prints each row it judges, and draws `doc/lock_tt.png`. Until the spur measurement exists, `signoff sim` reports the stretch row reference_spur as not measured and the command ends with a non-zero status, after lock_typical, lock_corners, phase_error, power and model_agreement have been printed |
| `make test` | Installs the Python packages and runs the tests of the measurement code |
| `make whole` | The whole transistor loop at tt (about an hour) |
| `make signoff` | `signoff run signoff/recolo.toml`, every row at every corner |

CI (`.ci/run`) installs what it uses, runs `make test`, runs `signoff run signoff/recolo.toml` whole and fails on its exit status, and prints `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One subcircuit per block, and the analog top `recolo.sp` |
| `benches/loop.py` | Closed-loop bench (`signoff` bench `loop`): settling run and ten-cycle transistor run, standby power, agreement with the model |
| `benches/ring.py` | Ring bench: window trip points under four seeds, every band code at both trip points, range, overlap, supply sensitivity |
| `benches/corrector.py` | Corrector bench: four seeds from presets on both sides of balance, duty, common mode, settling, standby current, wake from leaked nodes |
| `benches/model.py` | Model bench: block measurements at the corner, the fitted parameter file, the model rows and the jitter estimate |
| `benches/logic.py` | Logic bench: the self-checking testbench `tb/logic_tb.sv` around the model, and the reset test in Icarus |
| `benches/blocks.py` | Block characterisation that the loop and model benches both call: PFD and pump charge sweeps with seeds, divider and pump wake, ring tables, window trips |
| `benches/loop_gain.py` | Linear loop over ring tables: loop gain spread, bandwidth, phase margin, band-step settling, filter derivation |
| `benches/ring_tuning.py`, `benches/ring_tables.py` | Band search, tuning measurement and tables of the ring with its loads |
| `benches/plot_tuning.py` | Draws the tuning curves |
| `benches/measure.py` | Edge, phase-error, lock, duty, power and correction measurements |
| `benches/sim.py` | Deck assembly, seeded mismatch and ngspice runs |
| `benches/behavioural/` | Behavioural stand-ins, used to close the loop first and as the fitted oscillator of the settling run |
| `rtl/` | The logic |
| `model/` | The real-number model, its parameter reader and fit, and `noise_budget.py` |
| `doc/bring_up.md` | The loop closed on stand-ins, then one block at a time on transistors |
| `doc/loop_gain.md` | The loop gain over the measured tuning curves, and the ring change that holds it |
| `signoff/` | The locked limits, the configuration and the pending list |
| `doc/design_review.rst` | Faults found in the plan, their fixes and the tests that cover them |
| `doc/failures.md` | Design failures met, with cause and fix |
| `tests/` | Tests of the measurement code, the model and the logic; `tests/cases/` holds the inputs written for them, and `tests/faults/` the planted faults |
