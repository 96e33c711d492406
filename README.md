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

The PFD is two TSPC flops, with weak holders on their armed nodes, and a NAND-and-delay reset. The pump steers 20 uA unit cells (80, 100 or 120 uA for N = 16, 20, 24), and an amplifier servos its sink so that the sink equals the source at the control voltage whatever the mirrors' mismatch. The oscillator is a three-stage inverter ring of 115 nm devices, starved by a vctrl device beside a fixed one, with a 64-band binary switched-capacitor bank on each stage. The duty corrector follows "1~99% Input Duty 50% Output Duty Cycle Corrector" (H.-Y. Huang, C.-M. Liang and W.-M. Chiu): a pseudo-NMOS control input stage, mutually corrected chains with phase blending, a combined charge pump with a common-mode loop that senses the output pins, a differential Miller filter with bypass capacitors, and a simplified complementary OTA.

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

The tuning curves below are every band code at vlo, vmid and vhi of the window at tt, from `python3 benches/ring_tuning.py curves doc/ring_tuning_tt.txt` (the ring with its loads, schematic) and drawn by `benches/plot_tuning.py`.

![Ring tuning curves at tt](doc/ring_tuning_tt.png)

## Simulation cost and the two-run form

A 20 ns run of the whole transistor loop at tt (the probe run of `benches/loop.py`) costs 6.67 us per device evaluation at 3.16 iterations a time point on an idle machine (287 transistors, before the PFD's holders), with the time step held at 1 ps by the 6 GHz ring, and 7.30 us with 294 transistors in the `make lock` run above, which shared the machine with other simulations. That projects the whole run of about 460 ns at 52.8 and 59.5 minutes at tt, and the ss run projected 75.7 minutes, over the 30 minutes allowed for one corner. The whole run at tt took 59.3 minutes when made. CI therefore uses the two-run form at every corner, and the whole transistor run stays a make target (`make whole`). The settling run took 13.3 minutes at tt and 14.1 at ss.

## Using the project

You need ngspice 45 with OSDI, the ASAP7 kit in `$PDK_ROOT`, Python 3.11, and `signoff`, the sign-off command installed on the design machine. `signoff` runs the project's benches at every corner and holds each figure to the specification's limits. Only a last line of `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

| Command | What it does |
|---|---|
| `make lock` | The main job: installs the Python packages, runs the loop bench at tt through `signoff sim`, prints each row it judges, and draws `doc/lock_tt.png`. Until the loop model and the spur measurement exist, `signoff sim` reports model_agreement and reference_spur as not measured and the command ends with a non-zero status, after lock_typical, phase_error and power have been printed |
| `make test` | Installs the Python packages and runs the tests of the measurement code |
| `make whole` | The whole transistor loop at tt (about an hour) |
| `make signoff` | `signoff run signoff/recolo.toml`, every row at every corner |

CI (`.ci/run`) installs what it uses, runs `make test`, runs `signoff run signoff/recolo.toml` whole and fails on its exit status, and prints `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One subcircuit per block, and the analog top `recolo.sp` |
| `benches/loop.py` | Closed-loop bench (`signoff` bench `loop`) |
| `benches/ring_tuning.py` | Band search and tuning measurement of the ring with its loads |
| `benches/plot_tuning.py` | Draws the tuning curves from the table that `ring_tuning.py curves` writes |
| `doc/bring_up.md` | The loop closed on stand-ins, then one block at a time on transistors |
| `benches/measure.py` | Edge, phase-error, lock, duty, power and correction measurements |
| `benches/sim.py` | Deck assembly and ngspice runs |
| `benches/behavioural/` | Behavioural stand-ins, used to close the loop first and as the fitted oscillator of the settling run |
| `signoff/` | The locked limits, the configuration and the pending list |
| `doc/design_review.rst` | Faults found in the plan, their fixes and the tests that cover them |
| `doc/failures.md` | Design failures met, with cause and fix |
| `tests/` | Tests of the measurement code; `tests/cases/` holds the inputs written for them |
