# Closing the loop block by block

The loop was first closed in ngspice on behavioural stand-ins (`benches/behavioural/`), then one block at a time was put on transistors, in the order of the table, with every earlier block kept on transistors. Each step is one run of `benches/loop.py --stand-in LIST` in its two-run form at tt (schematic netlists, ngspice 45), made on 2026-12-20 on the design before the PFD's holders were added; step 15 is the first `make lock` run, on commit 970c9d7. The settling run holds the blocks on transistors except the ring, prescaler and counter, which it replaces by the oscillator and dividers fitted at the corner; the ten-cycle run holds every block that the step has put on transistors.

| Step | Block put on transistors | Locked | Static error (ps) | Cycles in ten | Correction (uV/ps) | Power (mW) | Duty clk_p / clk_n (%) | Common mode (mV) |
|---|---|---|---|---|---|---|---|---|
| 1 | refbuf | 1 | 0.95 | 240 | +35.1 | 0.028 | 50.06 / 49.94 | 350 |
| 2 | pfd | 1 | 1.44 | 240 | +35.0 | 0.030 | 50.06 / 49.94 | 350 |
| 3 | pump | 1 | 3.07 | 240 | +49.4 | 0.107 | 50.06 / 49.94 | 350 |
| 4 | lpf | 1 | 3.02 | 240 | +45.4 | 0.107 | 50.05 / 49.95 | 350 |
| 5 | bias | 1 | 3.02 | 240 | +42.5 | 0.168 | 50.05 / 49.95 | 350 |
| 6 | window | 1 | 2.97 | 240 | +42.9 | 0.168 | 50.05 / 49.95 | 350 |
| 7 | ring | 1 | 2.68 | 239 | +16.4 | 0.912 | 51.91 / 48.09 | 350 |
| 8 | prescaler | 1 | 2.69 | 240 | +60.5 | 0.950 | 51.59 / 48.41 | 350 |
| 9 | counter | 1 | 2.68 | 240 | +47.0 | 0.940 | 51.71 / 48.29 | 350 |
| 10 | dcc_input | 1 | 2.69 | 240 | +48.0 | 0.949 | 44.12 / 55.90 | 350 |
| 11 | dcc_chain | 1 | 2.69 | 240 | +48.0 | 0.956 | 24.70 / 74.74 | 350 |
| 12 | outbuf | 1 | 2.69 | 240 | +48.0 | 1.120 | 26.46 / 73.75 | 350 |
| 13 | dcc_pump | 1 | 2.69 | 240 | +48.0 | 1.141 | 37.53 / 62.41 | 335 |
| 14 | dcc_filter | 1 | 2.69 | 240 | +48.0 | 1.140 | 30.08 / 69.86 | 328 |
| 15 | dcc_ota (all fifteen) | 1 | 2.69 | 240 | +48.0 | 1.160 | 49.57 / 50.23 | 343 |

Notes on the table, from reading each run's output and its waveforms:

- Steps 1 to 6 change only the settling run's transistor share; the ten-cycle run's ring is then still behavioural.
- Steps 7 and 8 mix a transistor ring with a behavioural divider, whose reset gives one fb edge out of step in the first cycle (errors of -301 and +160 ps after the first cycle). Their correction slopes are recomputed from their saved waveforms with the sampling of `benches/loop.py` at step 15 (vctrl half a cycle before each reference edge); the slopes printed at the time used the earlier sampling at the edge and came out negative. Step 7 counts 239 cycles for the same reason.
- Steps 10 to 14 put the corrector on transistors a part at a time. The loop stays locked and counts 240, but the duty is off until the corrector is whole, because its stand-ins were scaled to one another and not to the transistor parts beside them (see `doc/failures.md`).
- Power includes only the blocks on transistors; behavioural stand-ins draw nothing from the supply.
- Step 2 needed the settling run's maximum step cut to 2 ps, step 8 the PFD clearing edge after the supply ramp, and step 10 a 1 ps step in the supply-ramp run (`doc/failures.md`).
