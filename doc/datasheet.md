# Recolo datasheet

Recolo is a clock PLL for the PHY of a wide stacked-memory interface. It multiplies a 250 MHz reference by N = 16, 20 or 24 to 4.0, 5.0 or 6.0 GHz and gives you a complementary clock pair (clk_p, clk_n) held at 50% duty by a pulse-width control loop, so that your PHY can clock data on both edges. It is an integer-N charge-pump PLL with a three-stage inverter ring of 64 switched-capacitor bands, designed on the ASAP7 predictive FinFET kit at 0.7 V.

Recolo comes as two parts that you connect to each other. The analog top (`spice/recolo.sp`) holds every analog block as hand-written SPICE. The logic (`recolo_logic` in `rtl/`) is synthesisable SystemVerilog that calibrates and supervises the loop, and is clocked by the buffered reference that the analog top gives back. Nothing analog is drawn on this kit. Every analog figure in this datasheet therefore comes from schematic netlists with an estimated wire load of 0.15 fF on every local net, or from the loop model fitted to them at each corner, and the logic's figures come from the routed logic.

## Block diagram

```
              +-------------------- analog top (spice/recolo.sp) --------------------+
 ref -------->| refbuf -> pfd -> pump -> lpf -> ring -+-> /4 -> /4,5,6 -> fb to pfd  |
 250 MHz      |                          |            |                              |
              |                          +-> window   +-> duty corrector -> outbuf   |--> clk_p, clk_n
              |                                                                      |    20 fF each
              +----------------------------------------------------------------------+
                 | ref_buf, fb, hi, lo          ^ band, m5, m6, enables,
                 v                              | preset, div_rst, dcc_eq
              +-------------------- logic (rtl/recolo_logic.sv) ---------------------+
 rst_n ------>| start-up sequencer, band search, lock and loss-of-lock detector,     |--> lock, lol, stby
 addr, wdata, | standby, drift tracking, registers                                   |--> rdata
 we --------->|                                                                      |
              +----------------------------------------------------------------------+
```

The PFD is tri-state, of two TSPC flops, with a reset through a NAND and a delay, so it has no dead zone. The pump steers 100 uA at every N, and a servo holds its sink equal to its source at vctrl. The filter is passive and of second order. The window comparator samples vctrl on the falling reference edge against 0.30·vdd and 0.60·vdd. A TSPC divide-by-4 feeds a TSPC divide-by-4, 5 or 6 counter. The duty corrector follows "1~99% Input Duty 50% Output Duty Cycle Corrector" (H.-Y. Huang, C.-M. Liang and W.-M. Chiu): a pseudo-NMOS control input stage, mutually corrected buffer chains, a combined charge pump that senses clk_p and clk_n at the pins, a differential Miller filter and a simplified complementary OTA.

## Pins

These are the pins that you drive or read.

| Pin | Part | Direction | Function |
|---|---|---|---|
| `ref` | analog top | in | Reference clock, 250 MHz. The loop benches drive it from a kit inverter (INVx2_ASAP7_75t_R) on the bench supply, whose input has 20 ps edges, as a PHY's clock tree would |
| `clk_p`, `clk_n` | analog top | out | Complementary output clock at N × 250 MHz, 50% duty, each specified into 20 fF |
| `vdd`, `vss` | analog top | supply | 0.7 V supply and ground |
| `rst_n` | logic | in | Asynchronous reset, active low, released through a two-flop synchroniser |
| `addr[1:0]`, `wdata[7:0]`, `we` | logic | in | Register write port, sampled on the rising edge of `ref_buf` |
| `rdata[7:0]` | logic | out | Register read data, one `ref_buf` cycle after `addr` |
| `lock`, `lol`, `stby` | logic | out | Status pins, equal to the STATUS bits of the same names, except that lock is low and lol high while `rst_n` holds the logic in reset and while the reference is lost |

The register port is synchronous to `ref_buf`, the buffered reference that the analog top drives, so you must time `addr`, `wdata` and `we` to that clock. The two parts are joined pin to pin as listed below. Every logic output leaves a flop.

| Logic pin | Analog top port | Function |
|---|---|---|
| `ref_buf` (in) | `ref_buf` | Logic clock, the buffered reference |
| `fb` (in) | `fb` | Feedback clock from the counter, up to 670 MHz during the band search |
| `hi`, `lo` (in) | `hi`, `lo` | Window comparator outputs (vctrl above 0.60·vdd, below 0.30·vdd) |
| `band[5:0]` (out) | `b5` to `b0` | Band code, `band[0]` to `b0`, code 63 fastest |
| `m5`, `m6` (out) | `m5`, `m6` | Counter modulus: N = 16 with both low, 20 with `m5`, 24 with `m6` |
| `pump_en`, `preset` (out) | `pump_en`, `preset` | Pump enable, and vctrl tied to vmid |
| `ring_en`, `div_rst` (out) | `ring_en`, `div_rst` | Ring enable, and divider reset |
| `dcc_en`, `dcc_eq` (out) | `dcc_en`, `dcc_eq` | Corrector enable, and its filter equaliser |
| `bias_en` (out) | `bias_en` | Bias, ladder and window enable |

## Registers

| Address | Name | Bits | Function |
|---|---|---|---|
| 0 | CTRL | `[1:0]` n_sel, `[2]` restart | n_sel = 0, 1, 2 selects N = 16, 20, 24. Calibration restarts when you write restart = 1 or change n_sel, and on no other write. A write with n_sel = 3 is refused whole and sets refused. restart reads 0 |
| 1 | STBY | `[0]` standby | 1 enters standby, 0 wakes |
| 2 | BAND | `[7]` override, `[5:0]` code | Reads the live band code. With override set, the written code drives the ring and drift tracking stops |
| 3 | STATUS | `[0]` lock, `[1]` lol, `[2]` stby, `[3]` cal_done, `[4]` cal_fail, `[5]` at_limit, `[6]` refused | lol and refused are sticky, and you clear each by writing 1 to its bit |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 0.665 | 0.70 | 0.735 | V |
| Temperature | -40 | 25 | 125 | °C |
| Reference frequency | | 250 | | MHz |
| Output frequency (N = 16, 20, 24) | 4.0 | 5.0 | 6.0 | GHz |
| Load on each of clk_p and clk_n | | 20 | | fF |

The figures below are taken at three corners of process, supply, temperature and passives. Resistors and capacitors are ideal and scaled with the corner, and mismatch is a threshold offset of 10 mV sigma on every device, drawn with four fixed seeds where a bench has them.

| Corner | Process | vdd (V) | Temperature (°C) | R and C scale |
|---|---|---|---|---|
| tt | typical | 0.70 | 25 | ×1.0 |
| ss | slow | 0.665 | 125 | ×1.2 |
| ff | fast | 0.735 | -40 | ×0.8 |

At every corner the ring bench also runs at -40, 25 and 125 °C, and the model bench fits the ring at those three temperatures and the pump at both ends, so that the model sees a real temperature slope.

## Operation

### Start-up and calibration

After you release `rst_n` the logic enables the bias and presets vctrl to vmid (0.45·vdd). The preset is held for at least 512 reference cycles (2.05 us), because C1 charges through the filter resistor and the ladder. Write CTRL with your n_sel during that time, because a later change of n_sel restarts calibration. The ring and the corrector then start with the dividers held for four cycles, and the dividers are released on a reference edge.

The band search is a binary search over the six code bits, from the top bit down. Each step settles for 16 cycles and then counts fb edges over 256 reference cycles, and the trial bit is kept unless the count exceeds 256. After the last step the other code of the final pair is counted too, and the code whose count is nearer 256 is kept. cal_done is then set, together with cal_fail when the kept code is too far off (see Special cases).

After a good search the dividers are reset for one cycle and released on a reference edge, and two cycles later the pump is enabled and the preset opens. The lock detector counts fb edges over back-to-back 256-cycle windows. lock is raised after four windows within one count of 256, and lol is set by any window off by two or more while locked. The start-up time to lock is given under Integration figures.

### Drift tracking

Drift tracking holds vctrl inside the window while the temperature or supply moves. It runs from the moment the preset opens, without waiting for lock. After 16 consecutive samples of hi the band code steps up by one, and after 16 of lo it steps down by one. The comparators are then ignored for 512 cycles so that the loop can settle on the new band. A -40 to 125 °C ramp at 20 °C/ms raises no lol (row ramp_flags). If you set override in BAND, the code that you wrote holds and drift tracking stops until you clear it.

### Standby and wake

Writing 1 to STBY stops the ring, the pump and the corrector, holds the dividers in reset and keeps the band code. lock falls on the same edge, and lol cannot be set while fb is stopped, because the lock detector, its fb counter and drift tracking are held in reset. The bias stays on, and preset and dcc_eq are held, so that C1 and the corrector's filter stay at their rest points. The standby supply power is given under Integration figures.

Writing 0 wakes the loop from the kept code without a search when the last calibration succeeded. The ring and the corrector start with the dividers held for four cycles, the dividers are released on a reference edge, and two cycles later the pump is enabled and the preset opens, with drift tracking armed at once. A 25 °C change during standby is covered by the relock row. lock is raised again after four clean counting windows, each of 256 cycles and a 16-cycle read, so more than 4.3 us after the wake. A standby entered during a search, or after a failed calibration, ends in a whole search.

### Special cases

- If the kept code counts more than 12 above 256 or more than 8 below it, cal_fail is set. The loop then stays preset with the pump off and lock is never raised, until you restart calibration or wake the loop from standby.
- If eight windows pass without lock, the sequencer returns to a band search with the preset held.
- At code 63 or 0 drift tracking sets at_limit instead of stepping, and the code stays.
- If the reference stops in lock, lock falls and the lol pin rises within 100 ns of the last reference edge, although the logic's own clock has stopped, because a watchdog clocked by fb sees the reference go. In the logic bench, with fb held at or below the slowest fb after a stop in lock (148 MHz against 153 MHz), both moved 80.7 ns after the last edge (case reference_outage, model at the tt parameters, `signoff sim signoff/recolo.toml logic` on commit 2a29511). When the reference returns, the lol bit is set, a whole band search runs with the preset held, and lol stays set until you write 1 to its bit.
- A CTRL write with n_sel = 3 changes nothing and sets refused. Rewriting the n_sel in use restarts nothing.

## Electrical characteristics

Each row of the specification is listed with the least, typical and greatest of its values over the corners and the row's points. Where a bench runs mismatch seeds, its figure is already the worst over those seeds. The worst margin is the distance inside the limit in the row's unit, negative where the row is missed, and names the corner and point where it falls. The source tells you what the figure comes from. Schematic rows are ngspice runs of the schematic netlists. Model rows are figures of the loop model, fitted to the block benches at each corner. Routed logic rows come from the logic's stock OpenROAD flow. Logic rows are a logic simulation of the RTL around the model. Stretch rows are printed and gate nothing.

The loop rows (lock, static phase error, power and model agreement) come from two runs at each corner, because the whole transistor loop takes over 30 minutes a corner. The settling run has the ring, prescaler and counter replaced by a behavioural oscillator and dividers fitted at that corner. Ten reference cycles on every block as transistors, started in lock, show the count and the correction. The jitter is an estimate from simulated sensitivities and device noise, not a noise simulation, because ngspice has no periodic noise analysis and its devices are silent in transient.

The tables between the marker comments of this page are written by `python3 benches/datasheet.py --run DIR --name NAME`, from the output folder of a `signoff` run.

<!-- electrical: generated by benches/datasheet.py, do not edit -->
Run: CI run of commit 293cb16.

| Row | Conditions | Min | Typ (tt) | Max | Unit | Limit | Worst margin | Source |
|---|---|---|---|---|---|---|---|---|
| range_low | Lowest frequency reached, slowest band at the low window threshold (at -40, 25 and 125 C) | 1.313 | 2.071 | 3.227 | GHz | at most 4 GHz | +0.7727 at ff, 125 C | schematic |
| range_high | Highest frequency reached, fastest band at the high window threshold (at -40, 25 and 125 C) | 8.135 | 10.05 | 11.88 | GHz | at least 6 GHz | +2.135 at ss, 125 C | schematic |
| band_overlap | Least overlap of adjacent bands that touch 4.0 to 6.0 GHz, inside the window (at -40, 25 and 125 C) | 3.417 | 11.03 | 16.64 | % | at least 3% | +0.4174 at ss, 125 C | schematic |
| lock_typical | Transistor loop reaches and holds lock at N = 24, typical corner (tt only) | 1 | 1 | 1 |  | at least 1 | +0 at tt | schematic |
| lock_corners | Transistor loop reaches and holds lock at N = 24, every corner | 1 | 1 | 1 |  | at least 1 | +0 at tt | schematic |
| phase_error | Static phase error in lock at N = 24, no trim | 1.932 | 2.485 | 2.763 | ps | at most 30 ps | +27.24 at ff | schematic |
| power | Supply power at 6.0 GHz, corrector included (tt only) | 1.274 | 1.274 | 1.274 | mW | at most 24 mW | +22.73 at tt | schematic |
| model_agreement | Model against transistors on the phase-step response | 1.903 | 2.958 | 3.573 | % | at most 20% | +16.43 at ss | schematic |
| reference_spur (stretch) | Reference spur at the output | -73.63 | -69.89 | -66.44 | dBc | at most -35 dBc | +31.44 at ff | settling run: transistor pump, PFD and filter, fitted oscillator |
| duty_low | Least output duty, 35 to 65% input at 4.0 and 6.0 GHz, under mismatch (at 4.0 and 6.0 GHz, at 35, 50 and 65% input) | 49.25 | 49.36 to 49.71 | 49.76 | % | at least 48% | +1.25 at ss, 65% in, 6.0 GHz | schematic |
| duty_high | Greatest output duty, 35 to 65% input at 4.0 and 6.0 GHz, under mismatch (at 4.0 and 6.0 GHz, at 35, 50 and 65% input) | 50.13 | 50.41 to 50.73 | 51.17 | % | at most 52% | +0.8258 at ss, 65% in, 6.0 GHz | schematic |
| duty_wide_low (stretch) | Least output duty, 25 and 75% input (at 4.0 and 6.0 GHz, at 25 and 75% input) | 49.26 | 49.37 to 49.82 | 49.82 | % | at least 48% | +1.263 at ss, 75% in, 6.0 GHz | schematic |
| duty_wide_high (stretch) | Greatest output duty, 25 and 75% input (at 4.0 and 6.0 GHz, at 25 and 75% input) | 50.26 | 50.33 to 50.67 | 50.92 | % | at most 52% | +1.075 at ss, 75% in, 6.0 GHz | schematic |
| lock_n16 | Cold start, band search and lock at N = 16 | 1 | 1 | 1 |  | at least 1 | +0 at tt | model fitted at each corner |
| lock_n20 | Cold start, band search and lock at N = 20 | 1 | 1 | 1 |  | at least 1 | +0 at tt | model fitted at each corner |
| lock_n24 | Cold start, band search and lock at N = 24 | 1 | 1 | 1 |  | at least 1 | +0 at tt | model fitted at each corner |
| bandwidth_low | Least closed-loop bandwidth over N and bands | 5.444 | 5.761 | 5.85 | MHz | at least 5 MHz | +0.4437 at ss | model fitted at each corner |
| bandwidth_high | Greatest closed-loop bandwidth over N and bands | 22.47 | 23.68 | 23.68 | MHz | at most 25 MHz | +1.322 at tt | model fitted at each corner |
| phase_margin | Least phase margin over N and bands | 51.59 | 52.48 | 52.71 | deg | at least 50 deg | +1.594 at ss | model fitted at each corner |
| jitter | Integrated random jitter, 10 kHz to 100 MHz at 6.0 GHz, estimated | 1.939 | 2.258 | 2.434 | ps | at most 4 ps | +1.566 at ss | model fitted at each corner |
| relock | Relock from standby after a 25 C change, to 10 ps and 50 +-2% duty | 344 | 480 | 712 | ns | at most 1500 ns | +788 at ss | model fitted at each corner |
| ramp_flags | Loss-of-lock flags during a -40 to 125 C ramp at 20 C/ms, both ways | 0 | 0 | 0 |  | at most 0 | +0 at tt | model fitted at each corner |
| ramp_settle | Longest return under 10 ps after a band step during the ramp | 176 | 308 | 600 | ns | at most 1000 ns | +400 at ss | model fitted at each corner |
| logic_failures | Failed checks of the self-checking logic bench around the model (tt only) | 0 | 0 | 0 |  | at most 0 | +0 at tt | logic simulation around the model |
| logic_cases | Cases run by the logic bench, calibration failure among them (tt only) | 18 | 18 | 18 |  | at least 8 | +10 at tt | logic simulation around the model |
| logic_unknowns | Outputs unknown after reset in Icarus (tt only) | 0 | 0 | 0 |  | at most 0 | +0 at tt | logic simulation around the model |
| flow_violations | Routing violations of the logic in the stock flow (tt only) | 0 | 0 | 0 |  | at most 0 | +0 at tt | routed logic |
| flow_setup | Worst setup slack at the slow and fast corners with a 5% derate (tt only) | 0.7889 | 0.7889 | 0.7889 | ns | at least 0 ns | +0.7889 at tt | routed logic |
| flow_hold | Worst hold slack at the slow and fast corners with a 5% derate (tt only) | 0.0173 | 0.0173 | 0.0173 | ns | at least 0 ns | +0.0173 at tt | routed logic |
<!-- end electrical -->

## Integration figures

These figures are not rows of the specification. They are read from the bench logs of the same run, and a figure that the run did not print reads "not in this run".

<!-- integration: generated by benches/datasheet.py, do not edit -->
Run: CI run of commit 293cb16.

| Figure | Conditions | Min | Typ (tt) | Max | Unit | Bench | Source |
|---|---|---|---|---|---|---|---|
| Standby supply power | STBY = 1, reference running, ring, pump and corrector stopped, bias on | 0.08066 | 0.09551 | 0.1284 | mW | loop, `standby_power_mw` | schematic |
| Standby supply current | standby supply power divided by the corner's vdd | 121.3 | 136.4 | 174.8 | uA | loop, `standby_power_mw` | schematic |
| Start-up to lock, N = 16 | reset at power-up to the lock flag, C1 starting at 0 V, band search included | 14.69 | 14.69 | 14.69 | us | model, `lock_n16_us` | model fitted at each corner |
| Start-up to lock, N = 20 | reset at power-up to the lock flag, C1 starting at 0 V, band search included | 14.69 | 14.69 | 14.69 | us | model, `lock_n20_us` | model fitted at each corner |
| Start-up to lock, N = 24 | reset at power-up to the lock flag, C1 starting at 0 V, band search included | 14.69 | 14.69 | 14.69 | us | model, `lock_n24_us` | model fitted at each corner |
| Wake to relock | STBY = 0 write to phase error under 10 ps and both duties within 50 +-2%, worst of four wakes after a 25 C change in standby, N = 24 | 344 | 480 | 712 | ns | model, `relock_ns` | model fitted at each corner |
| Output rise and fall time | 20 to 80%, clk_p and clk_n into 20 fF each, at every input duty and frequency of the duty rows | 6.611 | 9.081 to 9.639 | 13.85 | ps | corrector, `edge_min_ps` and `edge_max_ps` | schematic |
<!-- end integration -->

### Figure of merit

The PLL figure of merit is 10·log10((σ/1 s)²·(P/1 mW)), with σ the model bench's integrated jitter estimate at 6.0 GHz and P the loop bench's supply power at 6.0 GHz, corrector included, at the same corner of the same run. The jitter is an estimate from simulated sensitivities and device noise, so the figure of merit is one too.

<!-- merit: generated by benches/datasheet.py, do not edit -->
Run: CI run of commit 293cb16.

| Corner | Jitter (ps, model bench, estimate) | Power (mW, loop bench) | Figure of merit (dB) |
|---|---|---|---|
| tt | 2.258 | 1.274 | -231.9 |
| ss | 2.434 | 0.9842 | -232.3 |
| ff | 1.939 | 1.758 | -231.8 |
<!-- end merit -->

Every loop run integrates with the trapezoidal rule at every corner, with the reference driven through a kit inverter.

## The duty corrector on two kits

The duty corrector is also carried to IHP SG13G2 at 1.2 V, where it serves 1.0 to 1.5 GHz (the kit's inverters are about 3.7 times slower than ASAP7's). Its function and architecture are those of the ASAP7 corrector, and every size is the kit's own (`spice/sg13g2/`). It has its own bias leaf, which stops in standby, and its rows are in `signoff/dcc_sg13g2.limits.toml`: duty 50 ±2% at 1.0 and 1.5 GHz under four seeds at every corner, wake from leaked filter nodes within 400 ns, power at most 1.0 mW at 1.5 GHz and tt, and standby at most 5 µA at −40 and 125 °C. On SG13G2 the bench draws each transistor's threshold and current-factor offsets from the seed and the device's terminal nets with the kit's area coefficients, so a reordered or extracted netlist keeps its sample.

The table gives the corrector bench's figures on both kits from one run of each configuration, every figure from the schematics. ASAP7 points are 4.0 and 6.0 GHz at 0.7 V, SG13G2 points 1.0 and 1.5 GHz at 1.2 V. ASAP7 has no wake, power or standby row of its own for the corrector, and its standby current includes the bias that the whole PLL shares.

<!-- corrector: generated by benches/datasheet.py, do not edit -->
ASAP7: CI run of commit 293cb16.
SG13G2: SG13G2 half of the CI run of commit 293cb16 (extracted).

| Figure | Unit | ASAP7 tt | ASAP7 ss | ASAP7 ff | SG13G2 tt | SG13G2 ss | SG13G2 ff |
|---|---|---|---|---|---|---|---|
| Output duty at clk_p and clk_n, 35 to 65% input, four seeds | % | 49.36 to 50.73 | 49.25 to 51.17 | 49.58 to 50.51 | 49.24 to 50.69 | 48.79 to 51.37 | 49.53 to 50.49 |
| Output duty, 25 and 75% input (stretch) | % | 49.37 to 50.67 | 49.26 to 50.92 | 49.52 to 50.49 | 49.25 to 50.61 | 49.43 to 51.15 | 49.07 to 50.96 |
| Input pin's worst seed, distance from the asked duty | % | 0.1369 | 0.0295 | 0.0446 | 0.383 | 0.4792 | 0.3009 |
| Wake from filter nodes leaked to the rails, to 50 +-2% | ns | 25.84 | 44.61 | 20.36 | 114.9 | 163.6 | 77.32 |
| Supply power with 20 fF loads, highest frequency, 50% input | mW | 0.3114 | 0.2601 | 0.3915 | 0.5879 | 0.4928 | 0.6981 |
| Standby current | uA | 96.85 | 80.25 | 125.8 | 0.7365 | 0.5366 | 1.311 |
| Output rise and fall, 20 to 80% into 20 fF | ps | 9.081 to 9.639 | 12.41 to 13.85 | 6.611 to 7.053 | 27.68 to 30.65 | 39.6 to 42.52 | 20.91 to 22.85 |
| Bench CPU minutes, largest point | min | 4.216 | 5.281 | 5.643 | 5.548 | 7.875 | 5.09 |
<!-- end corrector -->

## Schematic to extraction on SG13G2

The table gives each SG13G2 row's worst point on the schematics and on the extracted netlists at every corner, with its margin to the limit in the row's unit. The move is the extracted margin less the schematic margin, and a negative move is margin that the layout has taken.

<!-- sg13g2_extraction: generated by benches/datasheet.py, do not edit -->
Schematic: signoff sim signoff/dcc_sg13g2.toml corrector --schematic on commit b81173e (schematics).
Extracted: SG13G2 half of the CI run of commit 293cb16 (extracted).

| Row | Corner | Unit | Limit | Schematic worst | Schematic margin | Extracted worst | Extracted margin | Move |
|---|---|---|---|---|---|---|---|---|
| duty_low | tt | % | at least 48% | 49.14 | +1.142 | 49.24 | +1.241 | +0.099 |
| duty_low | ss | % | at least 48% | 49.22 | +1.22 | 48.79 | +0.7869 | -0.4335 |
| duty_low | ff | % | at least 48% | 49.58 | +1.577 | 49.53 | +1.529 | -0.0477 |
| duty_high | tt | % | at most 52% | 50.58 | +1.42 | 50.69 | +1.313 | -0.1071 |
| duty_high | ss | % | at most 52% | 50.37 | +1.628 | 51.37 | +0.6345 | -0.9937 |
| duty_high | ff | % | at most 52% | 50.38 | +1.623 | 50.49 | +1.51 | -0.1133 |
| duty_wide_low (stretch) | tt | % | at least 48% | 49.28 | +1.277 | 49.25 | +1.254 | -0.0233 |
| duty_wide_low (stretch) | ss | % | at least 48% | 49.07 | +1.073 | 49.43 | +1.43 | +0.3571 |
| duty_wide_low (stretch) | ff | % | at least 48% | 49.11 | +1.114 | 49.07 | +1.072 | -0.0427 |
| duty_wide_high (stretch) | tt | % | at most 52% | 50.36 | +1.639 | 50.61 | +1.392 | -0.2471 |
| duty_wide_high (stretch) | ss | % | at most 52% | 50.63 | +1.367 | 51.15 | +0.8461 | -0.5212 |
| duty_wide_high (stretch) | ff | % | at most 52% | 50.67 | +1.328 | 50.96 | +1.039 | -0.2883 |
| wake | tt | ns | at most 400 ns | 92.42 | +307.6 | 94.44 | +305.6 | -2.021 |
| wake | ss | ns | at most 400 ns | 165.1 | +234.9 | 163.6 | +236.4 | +1.479 |
| wake | ff | ns | at most 400 ns | 76.31 | +323.7 | 77.32 | +322.7 | -1.009 |
| power | tt | mW | at most 1 mW | 0.5642 | +0.4358 | 0.5879 | +0.4121 | -0.02377 |
| standby | tt | uA | at most 5 uA | 0.7399 | +4.26 | 0.7365 | +4.264 | +0.003403 |
| standby | ss | uA | at most 5 uA | 0.6041 | +4.396 | 0.5366 | +4.463 | +0.06749 |
| standby | ff | uA | at most 5 uA | 1.317 | +3.683 | 1.311 | +3.689 | +0.006 |
<!-- end sg13g2_extraction -->

Each top net of dcc_top carries a strap capacitance in the deck that is twice what its drawn lengths give with the per-layer wire capacitance of the OpenROAD flow's set-up for the kit (Metal2 0.169, Metal3 0.183, Metal4 0.166 fF/um).

<!-- sg13g2_top: generated by benches/datasheet.py, do not edit -->
Drawn dcc_top: 93.64 by 69.64 um, 6521.09 um2.

| Net | Drawn length | Capacitance in the deck (fF) |
|---|---|---|
| ibd | 5.41 um of Metal2 | 1.83 |
| vcp | 8.50 um of Metal3, 13.13 um of Metal4 | 7.48 |
| vcn | 8.50 um of Metal3, 9.39 um of Metal4 | 6.23 |
| vcon | 2.60 um of Metal2, 42.30 um of Metal3, 2.73 um of Metal4 | 17.26 |
| pulse | 4.30 um of Metal2 | 1.45 |
| chain_p | 4.64 um of Metal2, 2.10 um of Metal3 | 2.34 |
| chain_n | 2.26 um of Metal2, 3.10 um of Metal3 | 1.90 |
| clk_p | 1.40 um of Metal2, 4.91 um of Metal3, 3.80 um of Metal4 | 3.53 |
| clk_n | 1.40 um of Metal2, 4.91 um of Metal3, 3.80 um of Metal4 | 3.53 |
| in | 1.10 um of Metal2 | 0.37 |
| en | 2.10 um of Metal1, 92.59 um of Metal2, 119.09 um of Metal3, 64.67 um of Metal4 | 97.12 |
| eq | 2.70 um of Metal3, 14.54 um of Metal4 | 5.83 |
<!-- end sg13g2_top -->

## Plots

<!-- duty: generated by benches/datasheet.py, do not edit -->
Run: CI run of commit 293cb16.

The plot gives the least and greatest output duty of clk_p and clk_n over the four seeds and both presets against the corrector's input duty, from the duty rows of the corrector bench (schematic). The dotted lines are the 48 and 52% limits.

![Output duty against input duty](duty_transfer.png)
<!-- end duty -->

The tuning curves of every band code at the window's narrowest trip points under the four seeds, at tt and 25 °C, come from the ring bench on the schematic (`RECOLO_TUNING_PLOT=doc/ring_tuning_tt.png signoff sim signoff/recolo.toml ring --corner tt --at temp=25`, committed in 1f1e622).

![Ring tuning curves at tt](ring_tuning_tt.png)

The lock transient shows the settling run's phase error and vctrl at tt, from a 200 ps phase step. It was drawn by `make lock` (`signoff sim signoff/recolo.toml loop --corner tt` with RECOLO_PLOT set) on commit 371c8c9, on the ring as built, which gave a static phase error of 2.87 ps, 1.07 mW and a reference spur of -55.6 dBc. The settling run is on schematic blocks with the fitted behavioural oscillator.

![Phase error and vctrl against time, settling run at tt](lock_tt.png)

The phase noise by source at 6.0 GHz and tt was drawn by `RECOLO_CORNER=tt python3 model/noise_budget.py` on commit 371c8c9, on the ring as built, where the budget found its own band and vctrl (code 51, 0.3133 V) and gave 2.49 ps. It is an estimate from .noise at bias points of the cycle and kicked sensitivities on the schematic, not a noise simulation. The jitter row above comes from the model bench, at the band and vctrl of its fitted ring table.

![Estimated phase noise by source at tt](phase_noise_tt.png)

The layout of the routed logic from the stock OpenROAD flow is drawn from the flow's GDS by `flow/draw_layout.py`.

![Routed logic](logic_layout.png)

## Wire loads and crossings

Two more pages hold runs outside CI. [Doubled wire loads](wire_loads.md) gives every transistor row at 0.15 fF and at 0.30 fF of wire load on each local net, with how each margin moves. [Crossings](crossings.md) gives each block's shortest bench where the specification's ranges cross (slow and cold, fast and hot at low supply, and passives against transistors). Their run lines and summaries are copied here by the generator.

<!-- pages: generated by benches/datasheet.py, do not edit -->
- [Doubled wire loads](wire_loads.md). Run: `signoff sim signoff/recolo.toml model loop corrector ring --corner tt,ss,ff --at cwire=1.5e-16,3e-16` on commit b4a54be, and for the model rows `signoff sim signoff/recolo.toml model --corner tt,ss,ff --at cwire=1.5e-16,3e-16 -j 3` on commit a68ffed, and for the loop rows `signoff sim signoff/recolo.toml loop corrector --corner tt,ss,ff --at cwire=1.5e-16,3e-16 -j 4` on commit a68ffed (stopped once its loop runs had ended), and for the corrector rows `signoff sim signoff/recolo.toml corrector --corner tt,ss,ff --at cwire=1.5e-16,3e-16 -j 4` on commit a68ffed (four points stopped by the 15-minute limit after the run was paused beside a release check), and for the corrector rows of four of them `signoff sim signoff/recolo.toml corrector --corner ss --at cwire=3e-16 --at din=0.25,0.75 --at fin=4e9,6e9 -j 4`, and for the corrector rows of the fifth `signoff sim signoff/recolo.toml corrector --corner ff --at cwire=1.5e-16 --at din=0.25 --at fin=4e9` on commit a68ffed, 2026-12-23, 89 minutes of wall time for the first.
  Every row holds at both loads.

- [Crossings](crossings.md). Run on commit 3d78204, 2026-12-24, 19 minutes of wall time.
  Every block works at every crossing, and every row is met.
<!-- end pages -->

## Pending

The items below stand in the project's pending list, each with its reason, and no release is cut while one does. A row that analysis and three recorded attempts show out of reach stays printed as unmet with its best figure.

<!-- pending: generated by benches/datasheet.py, do not edit -->
| Item | Reason |
|---|---|
| `ring_gain_flatness` | Kvco/f at the hold points spans 0.514 to 1.033 /V over tt, ss and ff (ring tables taken again with settled reads, schematic, doc/loop_gain_spread.txt), against 0.294 to 1.151 before the linear tail; the top of the window still flattens at ss (0.514 to 0.698 /V at the hold points) |
| `ring_supply_point` | the ring bench's supply sensitivity is taken at 6.09 to 6.18 GHz, not at 6.0, because vctrl is interpolated between the trip points |
| `model_bench_cost` | the model bench took 45.3, 48.3 and 52.4 CPU minutes at tt, ss and ff in the CI run of 293cb16 (20.3, 20.3 and 23.5 minutes of wall time), against 15; at tt its ngspice logs give 32.7 of the 45.3 minutes: the output path's unkicked, kicked, path, capture and probe runs 10.4, the pump sweeps 8.3 (the seeded sweeps 4.6), the leaked wake 5.6, the corrector's wake 2.3, the settles 2.0, the window 1.9 and the divider 1.1, and the rest, about 12.6 with the bench's own Python, is mostly the ring table, whose decks print no timing; at ff the leaked wake's runs stop at 5 ps and are all taken again at 2 ps (11.6 minutes in the 2 ps runs, against 5.6 at tt), and the output path's four settles stop and are taken again at 2 ps, so starting those at 2 ps at ff would drop the stopped attempts without moving a figure (not yet done); it grew from 39.3, 41.0 and 48.5 in the CI run of ca71872; the lpf fault reruns the bench at each corner |
| `pfd_reset_window` | the PFD reset pulse is 31, 42 and 25 ps at tt, ss and ff (loop bench); 25 ps at ff is under the planned 30 to 50 ps, taken to hold the static error under 5 ps with the worst seed, and the charge slope near zero shows no dead zone there |
| `pump_icp_mismatch` | Icp had a 12% sigma under mismatch at tt before the pump's resizing of commit 80ac6c8 (not measured again since), which the loop gain budget takes as x0.85 and x1.15 |
| `loop_duty_ss` | the loop bench releases dcc_eq 1 ns after the corrector starts, where the logic holds it three reference cycles, and its ten-cycle run cannot show a settled duty; the corrector bench judges the duty rows |
| `corrector_wake_ss` | at ss the 12 ns eq pulse leaves vcp and vcn 10 mV apart from leaked rails, and the duty loop then slews for about 20 ns, so wake_settle_ns is 30.0 to 38.2 ns against 18.8 to 22.7 at tt; tried: a transmission gate shorting vcp to vcn in the pulse (30 mV apart before) |
| `servo_wake_mismatch` | the model bench's leaked-wake run is nominal; under seed 1 at ss the standby copy holds the sink gate 14.5 mV low, so the sink is 13.3% weak for 78.9 ns after wake (blocks.py leakwake --seed 1, measured before the pump's resizing of commit 80ac6c8 and not taken again since), which the ss model's relock absorbs (716 ns against 1500); the seeds are not in the bench |
| `corrector_cost` | the corrector bench took 2.30 to 5.64 CPU minutes a point in the CI run of 293cb16, against 4, every point within 5.1 minutes of wall time; ten of thirty points were over 4 (ff 6.0 GHz 50% 5.64, ss 6.0 GHz 50% 5.28, ss 4.0 GHz 50% 5.05), with one to three extensions of their presets (the others none to two); every point was under 4 in the CI run of ca71872 (1.64 to 3.64), and the bench has changed since (among others commit a02377d, which extends a seed's presets that agree while both still drift); the growth is not yet broken down |
| `ci_time` | the specification aims CI at 30 minutes on 8 cores (120 the limit); the CI run of 6a0f418 took 57.0 minutes (tests 1.0, spec 33.8, faults 22.1), and the CI run of ca71872 71.1 minutes (tests 1.1, spec 37.2, faults 32.8, SIGNOFF PASS), at most 8 ngspice runs at once, the longer faults check from the model bench's growth with the pump's resizing; the spec check is bound by CPU (266 CPU minutes of benches in ca71872, the model bench 129 of them), and the faults check reruns the model bench at every corner for the lpf fault, two at a time; recorded attempts: the side-by-side leaked wake and output path (50f85a2, 031a0a1), which did not shorten it, the slots and shorter runs of this run (against 158 minutes on 7f1bdae), and the KLU solver in place of SPARSE (a corrector seed run at ff took 5.59 against 5.64 s, because device evaluation is 89% of a run: matrix load 5.03 of 5.64 s); with about 400 CPU minutes of benches on 8 cores the whole run cannot go under about 50 minutes without cutting the model bench, 57% of the CPU, which is run six times (spec and lpf fault at three corners); the CI run of 5e4d035, with signoff/dcc_sg13g2.toml beside signoff/recolo.toml, took 75.8 minutes (recolo SIGNOFF PASS, dcc_sg13g2 SIGNOFF FAIL on its layout checks, mended in 7d6848c), the SG13G2 bench 2.2 to 5.9 CPU minutes a duty point; the CI run of d58c5d0 passed (exit 0) in 72.2 minutes alone on 8 cores (recolo SIGNOFF PASS, spec 48.6 and faults 22.4 minutes; dcc_sg13g2 SIGNOFF OPEN, spec 29.6 minutes), at most 8 ngspice runs at once, with 253 CPU minutes of recolo benches and 114 of the SG13G2 corrector; the CI run of 23d8bbc, with the SG13G2 corrector on its extracted netlists, passed (exit 0) in 86.8 minutes alone on 8 cores (recolo SIGNOFF PASS, spec 58.6 and faults 26.1 minutes; dcc_sg13g2 SIGNOFF PASS, spec 33.2 minutes), at most 8 ngspice runs at once, with 306 CPU minutes of recolo benches (model 142, corrector 89, loop 37, ring 30) and 134 of the SG13G2 corrector; the CI run of 293cb16, with the configurations one after the other, passed (exit 0) in 93.1 minutes alone on 8 cores (tests 1.7; dcc_sg13g2 SIGNOFF PASS in 19 minutes, spec 19.1; recolo SIGNOFF PASS in 71 minutes, spec 44.8 and faults 27.2), at most 8 ngspice runs at once, with 331 CPU minutes of recolo benches (model 146, corrector 103, loop 42, ring 31, flow 8) and 148 of the SG13G2 corrector; run one after the other, the configurations take about 6 minutes more than side by side, and no SG13G2 point waits on recolo's slots |
| `plan_pump_row` | the plan's pump row still says that the servo's state is held in standby so that the sink is ready when en rises, while its standby paragraph and the design drive the sink gate from a standby copy (design review entry 33); the plan is not the project's to edit |
| `band_overlap_ss_hot` | band_overlap at ss 125 C is 3.42% (codes 59 and 60, narrowest of four seeded windows) in the CI run of d0ae9be with every step read after the tail has settled, against the 3% row (met) and below the 3.44% that the ratio-20 tail gave with the earlier, unsettled reads; the bank has not been changed for it |
| `corrector_restart_kick` | every start of a corrector run from a saved state kicks vcp and vcn by about 1 mV within 30 ps, because ngspice ignores .ic on the devices' internal drain nodes (name#di) and uic starts them at 0 V; without uic a continued run matches an unbroken one within 1 uV but the duty figures move by 0.05 to 0.11% (ss 6.0 GHz 65% duty_max 51.29% against 51.19%), so the rows must be taken again before uic goes |
| `pump_wake_ff` | at ff 125 C the woken pump's worst lone-pulse sink error is 5.88% for three pulses (phase -13.1 ps) against 2.91% before the sink went from 24 to 48 fins for the offset at vlo (pump wake run of commit 80ac6c8, schematic), because the wider sink runs at a lower gate overdrive while the servo is cut off; the standby copy's resistor (7.25 kohm) was trimmed at ss 125 C alone, and its spread over temperature and seeds is not measured |
| `pump_icp_ff` | after the pump's resizing Icp at mid-window at ff is 0.8 to 1.6% under its earlier value (pump sweep outside CI); bandwidth_low at ff reads 5.85 MHz in the CI run of ca71872 (met), but the move itself is not yet explained |
| `runs_before_resize` | make wires (doubled wire loads), make whole (whole transistor loop) and make crossings were last run before the pump's resizing of commit 80ac6c8; their figures in doc/wire_loads.md, the README and doc/crossings.md are of the earlier pump |
| `dcc_sg13g2_mismatch_budget` | the plan's budget gives the SG13G2 output buffer's halves 0.2% of duty error at 3 sigma at 1.5 GHz and tt; a sensitivity estimate from the kit's area coefficients (schematic, scratch decks, not seeded runs) gives 0.254%, and the chain after the split 0.141%, which has no budget line; the duty rows hold under the four seeds |
| `dcc_sg13g2_cost` | the plan gives the SG13G2 configuration 15 minutes on 8 cores with extracted netlists; in the CI run of 293cb16, run alone before signoff/recolo.toml, it took 19 minutes (spec check 19.1 minutes, 148 CPU minutes, at most 7.9 a point at ss, the longest point 7.3 minutes of wall time), against 33.2 minutes beside signoff/recolo.toml in the CI run of 23d8bbc; in that run the seed runs with their two presets took 106.5 of the 146.4 minutes that its ngspice logs give (73%), the wake runs 30.2 and the input-pin trims 6.2 |
| `model_bench_half_timeout` | in the CI run of 293cb16, with the two configurations one after the other, the model bench took 20.3, 20.3 and 23.5 minutes of wall time at tt, ss and ff, over half of its 40-minute time-out (22.7 at ff beside the SG13G2 corrector in the CI run of 23d8bbc); every other bench ended within half of its time-out (corrector points at most 5.1 of 15 minutes on ASAP7 and 7.3 on SG13G2, loop 20.2 of 60, ring 4.4 of 30, flow 5.7 of 20); the spec check is bound by CPU (331 CPU minutes of recolo benches in 44.8 minutes), so the model bench waits on slots beside the corrector, loop and ring |
<!-- end pending -->
