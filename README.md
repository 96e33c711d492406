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

All figures are from the schematic netlists in ngspice 45 (no layout exists), made by `make lock` (`signoff sim signoff/recolo.toml loop --corner tt`) on 2026-12-20, whose logs are in `build/signoff/recolo.sim.loop/spec/loop/tt/`. The runs are named in the last column and described below the table. Rows not listed here are open, and `signoff/pending` gives the reason for each.

| Figure | Value | Limit | Corner | Run |
|---|---|---|---|---|
| Lock at N = 24 (loop.locked) | 1 | 1 | tt | settling run, fitted oscillator and dividers |
| Static phase error | 2.69 ps (fb leads) | 30 ps | tt | settling run |
| Phase step at the start | 200.3 ps | 200 ps | tt | settling run |
| Ring cycles in ten reference cycles | 240 | 240 | tt | ten-cycle transistor run |
| Correction of a lagging fb | +48.0 uV/ps on vctrl (sign +1) | positive | tt | ten-cycle transistor run |
| Supply power at 6.0 GHz, corrector included | 1.16 mW | 24 mW | tt | ten-cycle transistor run |
| Output duty, clk_p and clk_n | 49.57%, 50.23% | 50 ±2% (extra figure) | tt | ten-cycle transistor run |
| Corrector common mode | 343 mV | near vdd/2 (extra figure) | tt | ten-cycle transistor run |
| Band code holding 6.0 GHz nearest vmid | 53 (vctrl 337.4 mV) |  | tt | ring tuning measurement |
| Oscillator gain at 6.0 GHz | 3.39 GHz/V |  | tt | ring tuning measurement |
| Slowest band at vlo, fastest band at vhi | 2.115 GHz, 8.484 GHz | at most 4.0, at least 6.0 GHz (rows range_low and range_high, judged by the ring bench, not built) | tt | ring tuning curves, `doc/ring_tuning_tt.txt` |
| Band step and vctrl range at code 53 | 2.9%, 13.4% |  | tt | ring tuning curves |

The settling run is the closed loop with refbuf, pfd, pump, lpf, bias and window on transistors, and the ring, prescaler and counter replaced by a behavioural oscillator whose frequency and gain are fitted at the corner by the ring tuning measurement (`benches/behavioural/osc_div.sp`). The ten-cycle transistor run holds all fifteen blocks on transistors and starts in lock with fb lagging 20 ps more than the settling run's static error. `make lock` runs both, and `doc/lock_tt.png` shows the settling run's phase error and vctrl.

![Phase error and vctrl against time, settling run at tt](doc/lock_tt.png)

The tuning curves below are every band code at vlo, vmid and vhi of the window at tt, from `python3 benches/ring_tuning.py curves doc/ring_tuning_tt.txt` (the ring with its loads, schematic) and drawn by `benches/plot_tuning.py`.

![Ring tuning curves at tt](doc/ring_tuning_tt.png)

## Simulation cost and the two-run form

A 20 ns run of the whole transistor loop at tt (the probe run of `benches/loop.py`, 287 transistors) costs 6.67 us per device evaluation at 3.16 iterations a time point on an idle machine, with the time step held at 1 ps by the 6 GHz ring, and 7.38 us in the `make lock` run above, which shared the machine with five other simulations. That projects the whole run of about 460 ns at 52.8 and 58.5 minutes, over the 30 minutes allowed for one corner. An earlier whole run at tt, with 231 transistors and a behavioural corrector, took 46 minutes. The settling run itself took 13.4 minutes in the `make lock` run. CI therefore uses the two-run form at every corner, and the whole transistor run stays a make target (`make whole`). Its recorded result at tt is given in `doc/failures.md` under "Whole transistor run".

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
