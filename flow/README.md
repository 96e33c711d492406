# Logic flow

The logic (`recolo_logic`) is taken from RTL to a routed GDS by the stock OpenROAD-flow-scripts flow on the asap7 platform. `flow/run_flow.sh` runs it from the flow folder in `$FLOW_HOME`, with this folder's `config.mk` and `recolo_logic.sdc`. Nothing of the flow is copied into the repository.

```
flow/run_flow.sh              # the whole flow, to the final report and GDS
flow/run_flow.sh synth        # any target of the flow's Makefile
```

The work folders (`logs/`, `reports/`, `results/`, `objects/`) go under `$SIGNOFF_DIR/flow` when signoff runs the bench, and under `build/flow/` otherwise. The flow uses two cores (`NUM_CORES = 2`).

## Settings

| Setting | Value | Why |
|---|---|---|
| `CORNER` | WC | Synthesis maps at the slow corner, since the platform's default is the fast one |
| `CORNERS` | slow fast | `$(WC_NLDM_LIB_FILES)` and `$(BC_NLDM_LIB_FILES)`, both timed and repaired in one session |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 20 ps each | Repair aims above zero, because routing moves the slack afterwards |
| `CORE_UTILIZATION`, `CORE_ASPECT_RATIO`, `CORE_MARGIN` | 45%, 1, 2 um | |
| `PLACE_DENSITY` | 0.60 | |
| `SYNTH_HDL_FRONTEND` | slang | The RTL is SystemVerilog |
| `POST_FINAL_REPORT_TCL` | `corner_slack.tcl` | Prints the worst setup and hold slack of each corner into the final report's log, since the flow's own report merges the corners |

The 5% derate is set in the SDC (`set_timing_derate -early 0.95` and `-late 1.05`), so it applies at both corners. The flow's `write_sdc` carries it into the SDC of every stage.

Reading both corners gives STA-1111 warnings for the XOR, XNOR and half-adder cells, because the fast library holds timing groups that the slow one lacks. Every arc of the slow library, which the netlist links to, has its fast counterpart, so no arc in use is left without fast timing.

## Constraints

The SDC is in ps and fF.

| Pins | Constraint |
|---|---|
| `ref_buf` | Clock of 4000 ps (250 MHz) |
| `fb` | Clock of 1492.5 ps (670 MHz, the fastest fb of the band search at the fast corner) |
| Every clock | 20 ps uncertainty |
| `addr`, `wdata`, `we` | Input delay 1000 ps (max) and 100 ps (min) after the rising edge of `ref_buf` |
| `rdata` | Output delay 1000 ps (max) and 0 (min) against `ref_buf` |
| `hi`, `lo` | Input delay 500 ps (max) and 50 ps (min) after the falling edge of `ref_buf` |
| `band`, `m5`, `m6`, `pump_en`, `preset`, `ring_en`, `div_rst`, `dcc_en`, `dcc_eq`, `bias_en`, `lock`, `lol`, `stby` | Output delay 1000 ps (max) and 0 (min) against `ref_buf` |
| `rst_n` | False path; it is released through its own two-flop synchroniser |
| Every input, every output | Driven by `BUFx2_ASAP7_75t_R`, loaded with 2 fF |

The crossings between `ref_buf` and `fb` are six false paths, each from named flops to named flops, as the RTL builds them. The first three belong to the fb counter and the last three to the reference watchdog.

| From | To | Why it is false |
|---|---|---|
| `fb_meter.fb_enable` | `fb_counter.enable_sync.meta` | First stage of the two-flop synchroniser |
| `fb_meter.fb_clear` | `fb_counter.count`, `fb_counter.enable_sync` | Asynchronous clear, released while the enable is low |
| `fb_counter.count` | `fb_meter.count` | Read 16 reference cycles after the counter stopped |
| `heartbeat` | `ref_watchdog.beat_sync.meta` | First stage of the two-flop synchroniser |
| `watch_clear` | every flop of `ref_watchdog` | Asynchronous clear, released while every flop behind it but the synchroniser and the lowest count bit loads its cleared value |
| `ref_watchdog.lost` | `lost_sync.meta`, `lock`, `regs.lol` | First stage of the two-flop synchroniser, and the asynchronous inputs of the two status flops, which are released only after the reference side has seen the flag, when both flops load the value that they hold |

The watchdog's own flops are timed on the `fb` clock like the counter's. No other path crosses. On the routed design of the run below, `report_checks` between the two clocks in either direction, constrained or not, found no path (OpenSTA on `6_final.odb` and `6_final.sdc` with the slow libraries).

## Results

The figures come from the routed logic, in `signoff sim signoff/recolo.toml flow` on commit bff550f, with two cores.

| Figure | slow | fast | Row |
|---|---|---|---|
| Setup slack | 0.7889 ns | 1.1535 ns | flow_setup, worst 0.7889 ns (at least 0) |
| Hold slack | 0.0471 ns | 0.0173 ns | flow_hold, worst 0.0173 ns (at least 0) |
| Route violations | 0 | | flow_violations (at most 0) |

The worst setup path is in the fb counter at the slow corner. The watchdog's worst setup path, into its quiet count, has 1.110 ns of slack there, and the release of the status flops' asynchronous inputs by the reset synchroniser is timed as a recovery check on `ref_buf`, with 3.595 ns of slack at the lol pin's flop (OpenSTA on `6_final.odb` with its SPEF and the slow libraries, which gives the flow's 0.7889 ns again for the fb counter). The design holds 202 flip-flops in 198 um² of cells, at 51% of a core on a 23.83 um square die. The flow took 3.6 minutes of wall time and the bench 5.5 CPU minutes, of which detailed routing took 1.8 minutes of wall time and 3.3 CPU minutes. Before the watchdog (commit 9309524) the same command gave 0.7814 and 1.1530 ns of setup slack, 0.0411 and 0.0139 ns of hold slack and no violation, with 187 flip-flops in 184 um² on a 23.06 um die.

![Routed logic, M1 to M7](../doc/logic_layout.png)

`flow/draw_layout.py` draws the picture from the run's `6_final.gds` with KLayout (`$PYTHON_EXE flow/draw_layout.py --gds FILE`). The GDS itself is never committed.

## Flow bench

`python3 benches/flow.py` (bench `flow`) runs the whole flow in a clean work folder and prints `route_violations`, `setup_slack_ns`, `hold_slack_ns` and `cpu_min`. The violations are the detailed router's last count in `5_2_route.log`, checked against its DRC report `5_route_drc.rpt`. The slacks are the worst over both corners of the corner lines in `6_report.log`, and the worst setup slack must agree with `6_finish.rpt`. A missing report, an unparsed corner line or a failed flow stops the bench with a non-zero exit. `--reports-only` reads the reports of an earlier run.

The fault `tests/faults/fb_period_in_ns.patch` enters the fb period in ns (1.4925), so the counter and the watchdog are timed at 670 GHz. With the patch on a copy of commit bff550f, `signoff sim signoff/recolo.toml flow` gave a setup slack of -0.6749 ns at the slow corner and -0.3235 ns at the fast one, and flow_setup failed. The other two rows still met (0 violations, hold slack 0.0043 ns).

## Left out

The flow's `make lvs` fails as installed: its CDL step stops because the asap7 platform sets no `CDL_FILE`. It is left out, so no layout-against-netlist check is made here.
