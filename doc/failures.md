# Design failures

Each entry gives what failed, its cause and the fix. All runs are ngspice 45 on the schematic netlists unless an entry says otherwise.

## Loop and benches

| Failure | Cause | Fix |
|---|---|---|
| Behavioural loop: operating point failed with NaN on every node | The phase-integrator node of the stand-in oscillator had no DC path, and expressions divided by v(vdd), which is zero during source stepping | A large resistor gives the node a DC path, expressions divide by the vdd parameter, and the frequency current is gated to zero while en is low |
| Behavioural loop: vctrl ran to the rail against a 200 ps lag | The divider gave an fb edge before the first reference edge, so the PFD paired every edge one cycle off and saw a 3.8 ns lead | The reference is placed from the first fb edge after reset, and one more reference edge is placed before the pump is released, so the PFD state is cleared first |
| Settling run: vctrl settled 143 mV away from its preset | The fitted oscillator took its frequency from the probe run, while vctrl was still disturbed by the pump's start-up | The fitted oscillator takes f(vctrl) and its gain from the ring tuning bench at the corner, which is what the loop is preset from |
| Decks with kit cells failed their operating point at ff -40 C | The cold operating point of the kit's extracted cells gives NaN | Every loop and tuning deck starts with uic and ramps its supplies from 0 over 100 ps |
| With uic, vctrl fell by 170 mV in the first nanosecond of the probe run | The pump's servo and the bias started from zero while the filter was preset | A start-up run settles bias, pump and corrector with the ring stopped, and every later run starts from its final node voltages |
| The start-up run drove vctrl to the rail | A reference edge given to clear the PFD set up, because the divider's reset edge had come before the PFD was powered and left it idle | A short supply-ramp run looks at up and dn first, and the start-up run gives one reference edge only when dn is set. A drift of more than 5 mV in the start-up run fails the bench |
| "Timestep too small, trouble with node ref" at 5 to 50 ps maximum steps | The 50 ohm reference node is very stiff against the trapezoidal rule at large steps | The settling run uses a 2 ps maximum step and the start-up runs 5 ps |
| "Timestep too small" in the supply-ramp run once dcc_input was on transistors | The pseudo-NMOS input stage and the ramping supplies together were too stiff at a 5 ps step | The supply-ramp run uses a 1 ps maximum step |
| With only part of the corrector on transistors, the ten-cycle run gave duties of 25 to 44% | The behavioural stand-ins of the corrector's parts were scaled to one another, not to the transistor parts beside them, so the mixed corrector loop had the wrong gain or operating point | None needed in the circuit: the corrector is judged whole, and with all five of its blocks on transistors the run gives 49.6 and 50.2%. The stand-ins stay only for the loop's bring-up |
| The correction slope came out negative for a lagging fb | vctrl was sampled at the reference edge, after a leading fb had already started its dn pulse | vctrl is sampled half a cycle before each reference edge, between pulses |
| Whole transistor run at tt (before the start-up run existed) did not lock in 404 ns | The PFD started paired one cycle off and the pump disturbed vctrl at start; the run also took 46 minutes | The start-up run and reference placement above; the cost decided the two-run form |
| The two-run form judged lock by the settling run alone | The settling run's oscillator and dividers are behavioural, and the ten-cycle transistor run's count and correction sign were printed but held to nothing | locked is 1 only when the settling run locks and the transistor run passes `measure.count_lock`: exactly 24 ring cycles in every fb period, an fb edge within half a period of every reference edge, a mean fb period within 0.1% of the reference's and a positive correction slope |
| With that rule the ten-cycle run read not locked at tt and ss (loop bench, schematic) | fb's mean period was 0.14% and 0.20% short of the reference, because the transistor ring at the settling run's locked vctrl runs that much faster than the fitted oscillator, and ten cycles cannot pull it in | fb's mean period is held to 0.5% in the ten-cycle run. A wrong count moves it by 4.2% or more, and the count of every period is judged on its own |
| Counter: the first fb edge came 16 ring cycles after div_rst fell in every mode, about 1.3 ns early at N = 24 | The reset state a, b, c = 1, 0, 1 lies four clocks before a rises in every mode | Reset to 1, 0, 0 (yc pulled high and qc cleared by an inverted reset), which lies 4, 5 or 6 clocks before a rises. `benches/blocks.py divider` (ring at code 63 and 0.45 vdd, schematic) counts 16, 20 and 24 ring cycles to the first fb edge and in every later period at tt, ss and ff |
| Pump: the sink was weak for 100 to 200 ns after en rose | With en low the servo kept running with both currents stopped and drove the sink gate to 0 V. Its amplifier slews the 2 pF gate at about 1.7 mV/ns | With en low a series switch opens the sink, a transmission gate cuts the sink gate from the amplifier so that Csink keeps its charge, and the replica node is parked at vctrl. In `benches/blocks.py wake` (200 ns of standby, eight lone dn pulses from 2 to 58 ns after wake, schematic) the sink error went from -100% over the first 30 ns at tt to at most 0.73%, 0.20% and 3.0% at tt, ss and ff, and the sink gate moved 0.22, 0.17 and 0.30 mV in standby against 278 mV before |
| Pump: with the hold alone the sink still erred by up to 20% in the first 20 ns after wake | The source cells take 5 to 10 ns to return, because ibn is pulled to vdd in standby and the bias's 20 uA brings it back. The replica node fell meanwhile, and the servo, joined again at once, pulled the sink down | The amplifier is cut off at once when en falls but joined again through an 800 kohm and 50 fF delay, about 28 ns after en rises at tt. The source's own return is still slow: the first lone up pulse, 4 ns after wake, is 12% weak at tt and 32% at ss (open) |
| Zero-charge offset of the PFD and pump under the four seeds reached 4.65, 7.50 and 3.74 ps at tt, ss and ff against the plan's 5 ps (`benches/blocks.py pfd`, schematic) | A nominal offset of -2.1 to -2.5 ps at every corner, because the up switch (driven by upb) conducted longer than the dn switch in each reset pulse. The seeds added up to 5 ps at ss, over a 55 ps reset: at seed 2, 3.6 ps came from the pump (2.8 ps of it from the servo amplifier's offset acting on the cells' output conductance) and 1.4 ps from the PFD | Both: the upb inverter's NMOS cut from 3 to 2 fins, which brings the nominal offset to -0.6 to -1.0 ps, and the reset shortened by taking out the two-inverter delay and widening the reset driver and the NAND stack. Reset 31, 42 and 25 ps at tt, ss and ff, with no dead zone (the charge slope within 2 ps of zero matches the slope outside), and the worst seed's offset 3.07, 4.41 and 2.57 ps in the loop bench's own runs. A sink of twice the length moved seed 2 at ss by only 0.3 ps and was not kept |
| Block runs: "timestep too small" on kit inverter nodes in runs without clock edges, at 50 ps steps in trap and gear, and at 20 ps once en switched | Stiff internal nodes of the extracted kit cells | Quiet runs take 20 ps steps, the pump decks carry a 1 Tohm shunt on every node (rshunt), and the pump's wake delay node is cleared by a 4-fin device, so the hold opens at once |
| Block runs: a servo started from 0 V was still settling after 250 ns at ss | The servo slews at about 1.7 mV/ns and then settles with a time constant near 27 ns | The sink gate starts at 0.42 vdd, and the settling run is repeated from its own end until the gate moves less than 0.2 mV in the last 20 ns, at most three runs |
| Model bench at ss on commit a23ba76 (pump swept at the widest seeded window's ends): seed 4's servo at 172.93 mV and 125 C had not settled after three 80 ns runs (the sink gate still moved 0.41 mV in the last 20 ns) and the bench stopped | Near the bottom of the window the servo settles with a time constant near 70 ns, against 27 ns at 0.45 vdd. At -40 C the same point settles, but the replica node sits 26 mV under vctrl, so the servo runs out of range there | The settling run is repeated up to five times, with the same 0.2 mV test |
| The release check of commit c15659e (`signoff run signoff/recolo.toml --release` on a fresh clone): its spec check passed 26 of 26 items, and its faults check then stopped with "signoff itself failed": the ring bench in the ring_bank_bit4_value copy read a half-written codes.txt, and no report was left to judge | The disk was full: two earlier CI clones and the make wires, crossings and release outputs under /tmp and /work held some 75 GB, most of it waveform files | Old run folders and their waveform files deleted (75 GB free); the release check was not run again in that session, for want of time |

## Ring, prescaler and counter

| Failure | Cause | Fix |
|---|---|---|
| A self-loaded ring at l = 40 nm ran near 30 GHz | Gate load alone was far too small, so a large ideal capacitor would have been needed, and it would follow cscale | Stages at l = 115 nm, whose own gate load sets the top band |
| The MSB band step was larger than the top LSB step | One-fin LSB switches had an RC near 9 ps | Every bit's switch is sized for an RC near 3 ps |
| Gain was about 4% over the window and almost nothing in the low bands | A plain resistive tail | A tail capacitor holds the tail steady over the cycle |
| ff -40 C aborted with "timestep too small" at 1 ps | Floating bank plates swung above vdd, so the switch conducted backwards | A small NMOS per bit ties each plate to its stage node when the bit is set |
| Frequency drifted 2 to 3% for 2 ns after a band change at ss | The same floating plates | The same plate switch; the frequency now settles at once |
| At ss 125 C the top-band overlap was 3.2% | The step (5.1%) was large against the tuning range (8.5%) | Nfix cut from 40 to 37 fins, giving 4.1% |
| The counter lost a count at ff 125 C with a 250 MHz clock | Dynamic nodes of lvt devices leaked | The counter is all rvt |
| A ring enabled at t = 0 sat at its metastable point for about 2 ns | Symmetric operating point | Benches raise en after the supply ramp |
| The tuning bench gave a non-monotonic code-0 value | Measurement windows ran into the next code | Each window's last crossing must lie inside its segment, and windows are sized from a slowest-corner estimate |
| vctrl_for missed a curved tuning law's gain by 5% | A two-point secant | Three points and a parabola |
| Parallel tuning runs in one folder failed with ngspice exit 1 | They raced on .spiceinit | One run folder for each process |

## Pump, PFD, bias and window

| Failure | Cause | Fix |
|---|---|---|
| 12 to 35% up/down mismatch and 5 to 17 ps static phase error over four seeds | The plan's pump mirrored its sink from an NMOS diode and buffered the replica with a follower | An amplifier servos the sink gate so that the replica node sits at vctrl with both currents through it; worst seed 1.94 ps at tt. After the PFD's holders were added the same seeds draw other offsets, and the worst is 3.6, 5.7 and 2.6 ps at tt, ss and ff |
| Iu sigma of 30% under mismatch | Bias mirrors at high gm/I without source resistors, and a PMOS copy stage | An NMOS pass device shares its gate with the sinks, each degenerated by 0.15 V; sigma 7.7% |
| The pump's mirror ratio had a sigma of 19% | No degeneration | 80 mV source resistors; sigma 7.7% |
| 34 uA still flowed with bias en low | The pull-up on the amplifier's mirror could not beat its tail | An inverted en and an NMOS pull-down on the sink gate; 18 nA |
| Iu 3.6% low at ss with a 13 mV offset | The bias amplifier's input pair was in triode | lvt input pair, more fins on the pass device, matched mirror resistors |
| The PFD's operating point failed at ff -40 C | A dynamic latch node had no DC path | Weak keepers |
| Loop bench at ss 125 C: dn fired 28 ns into the start-up run with no fb edge, and the pump pulled vctrl down 98 mV | The TSPC flop's armed node was dynamic while fb stayed high (the divider held in reset): it leaked from 0.10 to 0.37 V until the fire stack beat the latch keeper | Weak rvt holders on both armed nodes, overpowered by the arm and disarm devices; the PFD stays idle for 150 ns at ss. The reset pulse grew by about 3 ps: 41, 55 and 32 ps at tt, ss and ff |
| upb lagged up by 15 ps | upb came from an extra inverter | A matched transmission gate in the up path; skew 3 ps or less |
| Reset pulse 45 ps at tt | The pump's load on the reset path | Delay chain resized; 38 ps at tt. At ss it is 51 to 52 ps and at ff 29 to 30 ps, which a 30 to 50 ps window cannot hold over a 1.75x corner spread (open) |
| Icp 6% low at N = 24 | Drop across the steering switches | 16-fin up switches and the diode resistor 10% high |
| The window's lo output tripped 6 mV late at ff | Comparator kickback into the ladder | 0.5 pF on vlo and vhi |

## Duty corrector

| Failure | Cause | Fix |
|---|---|---|
| Both outputs at 47.9% at ss, 6 GHz, 65% input | The pump nulls the clk_p/clk_n crossing, which cannot see a rise/fall difference common to both outputs, and the output drivers rose slowly at ss | Predriver and driver sized together (slvt 7/6 and 36/30) so that the crossing sits at vdd/2 at every corner |
| (gs + gn)/I of 0.54 /V | Plain long weak-inversion mirrors; these cards bottom out near 0.26 /V per device | Cascoded source and sink |
| The source cascode starved | 1-fin lvt steering switches dropped 130 mV | 3-fin slvt switches |
| The pump behaved as a 1.4 /V conductance at 6 GHz | Switching charge of long 8-fin cascodes on the steered nodes | Short 4-fin cascodes, about 0.95 /V |
| (gs + gn)/I of 0.73 /V at ss | Only 0.33 V across the source stack | Higher PMOS cascode bias and 3-fin switches; 0.44 /V |
| Common mode collapsed to 0.21 V and duty to 45.3% on one seed | A fixed mirrored share of the sink let weak-inversion mismatch exceed the trim | The whole sink is the vcp/vcn-gated pair; common-mode spread over 16 seeds fell from 66 to 15 mV |
| 100 mV of clock kick on vcon | Coupling through the input stage's pull-up gate | 30 fF on vcon inside the OTA, which also sets its single pole |
| 0.7% duty error at 4 GHz, 35% input | The chains split directly at the slow, ratioed edge of the input stage, so the crossing moved with vcon | The edge is squared first, then split |
| Settling took 65 to 70 ns | Low loop gain mid-range of vcon | Filter capacitors halved |
| After a 4 ns eq from a leaked vdd, the common mode was still 0.55 V | NMOS-only ties cannot pull the filter down from vdd | PMOS tie halves gated by the divider's lower node, and a 1k/1k divider |
| Doubling the pump current did not lower the effective conductance | It scales with switch and cascode size | Kept the single-unit path (7.8 uA) |

## Logic and model

| Failure | Cause | Fix |
|---|---|---|
| Logic bench: for one cycle after stby rose, lock was still high and dcc_eq still low | The lock detector and the equaliser were cleared from registered enables, a cycle behind the sequencer's other outputs | lock is gated by the tracking state, and dcc_eq follows the sequencer's next state, so both move on the edge that enters standby |
| Model: during the search fb ran at exactly the reference frequency from the third step on, and the search kept code 56 for 6.0 GHz at tt | The Newton search for the next fb edge replaced its converged root with the bracket's midpoint | The convergence test comes before the bracket step |
| Model: the parameter reader split keys at every letter r in Icarus | Icarus reads the escape `\r` in a string literal as the letter r | Blanks are compared by their character codes |
| Model: Verilator stopped on every parameter line | Verilator's `$sscanf` returns −1 when a line ends before all its conversions | The reader splits each line into words and checks every number itself |
| Model: the test named on the command line did not run in Icarus | Icarus compares strings in a case statement wrongly | Tests and cases are chosen by if |
| Model: the two-way ramp is too slow for CI in Icarus | Icarus spends about 90 us on each event's arithmetic | Moving the trajectory's origin instead of re-deriving it made Icarus 1.7 times faster; the model rows run in Verilator |
| Logic bench: with the ring made 50% faster the fallback case locked again instead of searching | Below vlo the model continues each tuning curve with its end slope, so vctrl near 0 V reached the target after four drift steps | The case makes the ring 80% faster, beyond what drift can follow within eight windows |
| Model bench: a ring table run stopped with the period still moving by 2% (tt) | The check codes were stepped after code 63, and a jump of 52 codes had not settled 0.25 ns later | Codes are stepped in rising order, with 0.4 ns to settle |
| Model bench: the 125 C ring run at ss stopped with the period still moving by 1% after a step from code 16 to 32 near 2.1 GHz | 0.4 ns is less than a cycle there | Each point settles for 0.25 ns and one cycle of its floor frequency |
| Model bench: the −40 C ring run at ss stopped with "timestep too small" on the vctrl source at 2 ps steps, a nanosecond after a band step | Not found | A run that stops is taken again once at 1 ps steps |
| Model bench: the DC sweep for the preset's resistance found no operating point at ff (−40 C) | The kit inverters' operating point with the ff cards at −40 C, as in the ring tuning decks | The test current is stepped in a transient from a supply ramp, with 60 ns to start and 30 ns a step; at tt it gave 3.131 kohm against 3.142 from the DC sweep |
| Model bench: the 125 C ring run ran out of its segment at code 63 (tt) | Segments were sized from 75% of the 25 C frequency, but the ring runs 11 to 13% slower at 125 C than at 25 C, and 12 to 14% faster at −40 C | The end runs size their segments for 60% of the 25 C frequency |
| Model bench: the first-order fit of the corrector's wake gave starting duties of −66% and 168% (tt) | Both outputs stop toggling for about 12.6 ns after the eq pulse from leaked vcp and vcn, so the settling is not first order from the pulse | The fit starts where both duties lie between 30 and 70%, and the model's time constant puts it inside 50 ±2% when the slower output is, 27.0 ns after the pulse at tt |

## Noise budget

The random jitter estimate is made by `model/noise_budget.py`, run alone at each corner. Each row names the corner of the run where the failure was met.

| Failure | Cause | Fix |
|---|---|---|
| The first kicks (1 fC at six phases a sixth of a cycle apart) all read as small delays, 0.16 to 0.47 ps, at tt | The stages are a third of a cycle apart, so six evenly spaced phases hit every stage near the zero crossings of its sensitivity | The stage kicks step by a 24th of a cycle, so the three stages interleave, and each kick's phase is measured from the output edges |
| The ring's period alternated by 0.37 ps from cycle to cycle, more than the shift of a 1 fC kick (tt) | The prescaler's load on the ring output changes from cycle to cycle | Kicks of 4 fC, which shift the edges by up to 2.5 ps, and a fit that carries a pattern over the cycle number modulo 4. The edge fit's rms is 5 to 7 fs |
| The halved kick read 15% off its full twin at tt | The kicks' own shifts had moved the ring's phase by a fifth of a cycle, so the pair fell where the sensitivity is small and steep | Each halved kick sits between two full ones at the same phase, at two phases a quarter cycle apart, and only a pair whose shift is at least half the largest is judged. Within 1.3%, 3.0% and 0.6% at tt, ss and ff |
| Each .noise analysis of the frozen ring took 3.8 s at tt | The loads' TSPC nodes sent every operating point through gmin and source stepping | The frozen deck holds the ring alone. With its stage nodes and tail held, the loads reach no held node. About 0.4 s an analysis |
| Signing each device's charge by its own terminals failed at tt | The band bits' kit drivers reach all three stage nodes through the bank switches' gates | A device that does not sit between two held nodes injects with one sign into every node it reaches |
| The pump's operating point with up and dn both on was undefined at tt | With both currents steered to vctrl, the replica node has no DC path and the servo holds nothing | The sink gate is held at the level that the servo holds while the pump is idle |
| The ring's jitter read the tail mirror low at tt: 2.49 ps in all, the free-running ring at −76.5 dBc/Hz at 1 MHz (`RECOLO_CORNER=tt python3 model/noise_budget.py --no-plot`, commit 8cfb41f, schematic, an estimate) | Every term of the impulse sensitivity took each device's white density at 6.0 GHz. The mirror reaches the tail through Ntail's gate, a pole in the low GHz, and has 2.74 to 2.97 times more white power in the band, where the sensitivity's mean term converts it | Each harmonic takes each device's density near it: the mean term the in-band density, harmonic k the white density at k × 6.0 GHz, up to the sixth. The same command at each corner on commit 5825ce6 gives 3.91, 3.39 and 3.58 ps at tt, ss and ff (2.49, 2.10 and 2.46 ps with the budget of commit 8cfb41f), the free-running ring at −73.2, −75.1 and −73.3 dBc/Hz at 1 MHz, and the tail mirror 97.5, 91.8 and 98.5% of the ring's jitter power (schematic, estimates). The ring's noise deck takes 20 s at tt instead of 10 s |
| The model bench's jitter estimate at ss was 4.17 ps, over the 4 ps row: the ring 4.14 ps, 4.06 ps of it thermal, and the tail mirror 92.4% of the ring's jitter power, at code 58 and 298.8 mV with Kvco 3.04 GHz/V (`signoff sim signoff/recolo.toml model --corner ss`, commit 271cc1b, schematic, an estimate). The same command at ff gave 3.64 ps | Not found. Run alone, the budget finds its band with `ring_tuning.band_for` at 0.45 vdd, and it gave 3.39 ps at ss on commit 5825ce6. The bench runs it at the band of its fitted table that holds 6.0 GHz nearest vmid. Moving the model's runs to the corner's temperature left the budget and its band unchanged | None yet |

## Loop bench cost and wake

Figures here are from `signoff sim signoff/recolo.toml loop --corner X` and `benches/blocks.py` runs on the schematic netlists, on a machine shared with other simulations. CPU minutes there ran about 1.4 times those of an idle machine (39.0 against about 28 at tt before these changes), so the idle figures are estimates.

| Failure | Cause | Fix |
|---|---|---|
| The loop bench took 51.5, 47.6 and 52.9 CPU minutes at tt, ss and ff against its 60-minute limit, and 39.0 at tt when rerun (settling run 17.9, ten-cycle run 8.1, start-up 3.3, probe 3.0, supply ramp 1.9, ring tuning 2.3, seeds 2.6) | Fixed 1 ps steps through the supply ramp and the ten-cycle run, a 150 ns start-up, a 20 ns probe run for one fb edge, and the idle corrector and unused control drivers carried through the 451 ns settling run | Each step prints its CPU minutes (`*_run_min`). The ramp runs 2 ns at 1 ps and 18 ns at 5 ps, the start-up 70 ns, the probe stops after the first fb edge and the buffer delay comes from the standby run, the settling run leaves out the corrector and the drivers of the ring's band bits, div_rst, dcc_en and dcc_eq, and the ten-cycle run takes 2 ps steps. 20.6 CPU minutes at tt with the 600 ns settling run of the entry below (settling 10.0, ten-cycle 3.2, start-up 1.3, probe 1.2, ramp 0.7, standby 0.6, tuning 1.5, seeds 2.0) 20.7 at ss and 25.8 at ff |
| The ten-cycle transistor run started with the pump's servo far from its operating point: sink gate at 165 mV against 295 mV at tt, replica node at 0.68 V | The start-up run began from the supply ramp, where the held sink gate sat at 0 V. The servo's amplifier rejoins 28 ns after pump_en and slews at 1.7 mV/ns, so 150 ns was not enough, and the source cells ran with almost no drain voltage | The start-up run starts the sink gate where the worst seed's servo settled in its own block run. The gate then moves less than 0.01 mV in the start-up run. In the ten-cycle run at tt the supply power rose from 1.131 to 1.192 mW, because the pump now draws its idle current, and the correction slope from 32 to 49 uV/ps |
| Settling run at a 10 ps maximum step: "timestep too small" at node ref in the first 14 ps (trap and gear alike) | The 50 ohm reference node is very stiff | None; the settling run keeps 2 ps |
| Settling run at 3 and 5 ps maximum steps: static phase error 2.79 and 2.60 ps, against 3.16 ps at 2 ps, from the same start state at tt | The pump's charge per pulse moves with the step. The charge sweep that picks the worst seed runs at 2 ps and gave 3.07 ps | The settling run keeps 2 ps steps |
| Ten-cycle run at a 2 ps maximum step against 1 ps, from the same start state at tt | The ring's period moved by 0.02%, so fb's drift over ten cycles changed | Kept at 2 ps: count 240, power 1.131 mW and duties 49.56% and 50.21% agree within 0.1%, and only the correction's sign is judged (its slope read 38 against 32 uV/ps) |
| Pump: the first up pulse after wake was 12% weak at tt and 32% at ss | In standby a pull-up held ibn at vdd, and the bias's 20 uA then took 5 to 10 ns to bring ibn and the cells' gates back | Switches above the cells' degeneration resistors open the source cells in standby, and ibn stays biased because the bias current runs through the diode instead of the pull-up. An always-on copy in the diode's path keeps the mirror matched, each switch at 1.25 uA a fin. `benches/blocks.py wake` (schematic): first up pulse -0.03%, -0.02% and -0.04% at tt, ss and ff, worst up pulse 0.03%, 0.02% and 0.06%. The switches take about 10 mV of the cells' headroom: source current 121.3 against 122.1 uA at tt and 90.5 against 91.4 uA at ss |
| Pump: after a standby that leaves the sink gate at 0 V, the gate was still 79 mV short of its settled 270.9 mV 200 ns after wake at ss 125 C, and 0.4 mV above 0 V 20 ns after wake (`benches/blocks.py leakwake` on the hold alone, schematic, nominal) | In standby the sink gate sat on Csink alone behind off switches. At 125 C about 2 pA moves it 1 mV in 1.25 ms, so a standby of seconds can leave it at either rail, and the amplifier, rejoined 28 ns after en, slews it at about 1.2 mV/ns | While en is low a copy of the source and sink at 1/8 of the source's fins, with the same degeneration and switches, runs as a diode on the sink gate, and it is cut when en rises (commit 52ebc82). It draws 10.7 uA at ss 125 C. `benches/blocks.py leakwake` at ss 125 C, standby of 400 ns started from the gate at 0 V and at vdd: the gate ends standby at 272.0 and 272.1 mV, is within 1 mV of the kept pump's gate 3.1 and 34.5 ns after en, and the first dn pulse's sink is +1.06% and +1.16% strong (the model bench at ss on commit fd81d3a). At tt 125 C: 268.8 mV against 266.6, 30.7 ns, +2.18% at worst. At ff 125 C: 272.8 mV, 21.6 ns, +2.91% (the model bench at ff on 90c4997, read again with the measurement of fd81d3a) |
| `benches/blocks.py leakwake` in the model bench at ff on commit 90c4997 gave a settling time of 198.7 ns, nearly the whole run | The woken gate was judged against the servo's idle level, and at ff the lone pulses alone move the gate 269.2 to 271.6 mV about its idle 270.1 mV, so the 1 mV band was left by the ripple of a settled pump | The gate is judged against the kept pump's gate at the same time (commit fd81d3a): 21.6 ns from the same waves |
| Block runs at ff: "timestep too small" on the reference driver's kit inverter 14 ps into the first servo settling run, once the source switched at its supply | en rose at the start of a 20 ps run, and the source cells' supply nodes recharge at once | en rises in a 2 ns run at 2 ps steps, and the servo settles from its end |
| PFD at wake: with fb held high by the dividers' reset through standby, the first reference edge sets up and up stays set until the first fb edge after release, which would pump vctrl for several nanoseconds if the pump were enabled | The TSPC flops see no fb edge while the dividers are in reset | None needed in the circuit: the sequencer raises pump_en PUMP_DELAY = 2 reference cycles after div_rst falls, after the first fb edge has cleared up. `benches/blocks.py pfdwake` (PFD and pump with their loads, fb from a kit inverter as from the counter, released on a reference edge with its first rising edge one period later and 100 ps late, en raised 50 ps after the second reference edge, schematic): up held 12.1 ns with en low at tt, ss and ff, then no pulse longer than 132, 142 and 125 ps after en rose, and 12.1, 9.6 and 16.0 fC a cycle, the charge of a 100 ps lag |
## Duty corrector bench and standby

Each row names the corner of the run where the failure was met. The corrector bench is `benches/corrector.py` (schematic).

| Failure | Cause | Fix |
|---|---|---|
| Standby supply power 0.276 mW at tt against 0.15 mW, of which dcc_filter 176 uW and dcc_pump 14 uW (loop bench) | dcc_eq, held through standby, ran the 1k/1k equaliser, and the bias's ibd sink kept drawing its unit current through the pump's diode | A switch in series with the pump's diode opens while en is low. The filter gains an en port: a 2 Mohm divider holds vcp and vcn through standby, and the 1k/1k divider and the PMOS ties act only while eq and en are both high (the wake pulse). The corrector and bias draw 96.85 uA in standby at tt, 96.35 uA of it the bias, so the corrector's own share is 0.50 uA (0.35 uW); at ss 125 C it is 2.5 uA of leakage (corrector bench) |
| Final duty 0.17% off a 0.5 ps run at a 5 ps maximum step, and 0.43% off at 10 ps (tt, 6 GHz, 35% input, seed 1) | The steering switches' charge is integrated coarsely at large steps, and the edges are interpolated between far points | 2 ps maximum step in every corrector run, within 0.01% of the 0.5 ps run; 3 ps was 0.04% off |
| "Timestep too small" on a kit inverter's internal node at ff, in the 100 ps supply ramp and in a wake run at a 5 ps step | Stiff internal nodes of the extracted kit cells | The supplies ramp over 1 ns, every node carries a 1 Tohm shunt (rshunt), and every run takes 2 ps steps |
| Both presets of a seed agreed within 0.03% while both still drifted by about 0.02% a nanosecond (ff, 4 GHz, 65% input) | The presets lay on both sides of balance in vcp - vcn only. They shared one common mode, whose slow loop moved both duties alike through the amplifier's common-mode gain | The presets also lie 3 mV to each side of the estimated common mode, so a common-mode drift shows up as a difference between them |
| Two presets 1 mV apart took 16 to 24 ns to agree within 0.2% at tt | The duty loop settled with a time constant near 5 ns | The filter's capacitors halved again (C1 250 fF, Cmiller 0.75 pF with Rzero 4 kohm, which keeps the zero), giving about 3 ns. Bypass capacitors of 100 fF and 60 fF on vcon slowed the loop again (seed 2 at ff, 4 GHz, 65% input drifted 0.3% over 12 ns) and were not kept, since the halved filter showed no period-three pattern there without them (cycle-to-cycle spread under 0.1% in the final window) |
| From vcp at vdd and vcn at 0, the 12 ns wake pulse left them 30 mV apart at ss (6 GHz, 65% input), and the duty took more than 33 ns to reach 50 +-2% | Near mid-supply the ties to the divider have little overdrive at 0.665 V | A wide transmission gate shorts vcp to vcn during the wake pulse; 10 mV remain at ss. The duty then moves at the loop's own slew rate, and wake_settle_ns reaches 38.2 ns at ss against 19 to 23 ns at tt (open, see the pending list) |
| The loop bench's ten-cycle run at ss gave 51.95% and 47.86% after 40 ns | Not settled. That run releases dcc_eq 1 ns after the corrector starts from its start-up state, and at ss the corrector slews slowly; the corrector bench's seeded runs at ss from presets near balance end at 49.14 to 51.21% at 6 GHz and 65% input | None in the circuit for the offset; the settling time is the wake row above |
| The unit current reaching the corrector pump fell by 4.0%, 7.7% and 2.4% at tt, ss and ff once ibd was switched (DC operating point of the bias and pump) | The 2-fin lvt switch in series with the diode dropped 86 mV at tt and 104 mV at ss, and the bias's degenerated sink ran short of headroom | An 8-fin slvt switch drops about 20 mV, and the current is within 0.8% of the unswitched diode's at every corner |
| The edge noise deck's operating point failed at tt with the PFD frozen where dn crosses vdd/2, with every stepping method | With dn half on, the servo's own loop through the replica has no operating point | The sink gate is held at its idle level there too. The other seven edges gave the same currents as before |
| The bench stopped at ss, 4 GHz, 75% input: the amplifier's DC sweep for seed 1 gave vcon near -1e17 V at every point | The sweep started 120 mV below the balanced input, where the operating point converged to a meaningless solution, and each later point continued from it | The sweep runs outward from vcp = vcn in two halves, and a sweep with outputs outside the rails fails |
| The bench stopped at ff, 4 GHz, 75% input, on a cycle 500 ps long 1.2 ns into a seed's run | The preset moves vcp and vcn away from the state the rest of the circuit started in, and the input stage swallowed a narrow pulse while vcon moved | Cycles in the first 3 ns of a run are exempt from the regularity check; later cycles are held to 20% of the median period |
| PFD at wake: with fb held high by the dividers' reset through standby, the first reference edge sets up and up stays set until the first fb edge after release, which would pump vctrl for several nanoseconds if the pump were enabled | The TSPC flops see no fb edge while the dividers are in reset | None needed in the circuit: the sequencer raises pump_en PUMP_DELAY = 2 reference cycles after div_rst falls, after the first fb edge has cleared up. `benches/blocks.py pfdwake` (PFD and pump with their loads, fb from a kit inverter as from the counter, released on a reference edge with its first rising edge one period later and 100 ps late, en raised 50 ps after the second reference edge, schematic): up held 12.1 ns with en low at tt, ss and ff, then no pulse longer than 132, 142 and 125 ps after en rose, and 12.1, 9.6 and 16.0 fC a cycle, the charge of a 100 ps lag. With en raised at the release instead (`--delay 0`, tt), the held pulse ran 4.1 ns past en and vctrl moved 25 mV in three cycles, against 6.7 mV |
| Settling run at ss with the pump's servo started settled: static phase error 5.56 ps with a spread of 1.41 ps over the last 20 cycles of 450 ns | The step's tail decays with a time constant near 100 ns at ss, and it still fell by 0.6 ps in the last 40 ns. The old start, with a slewing servo, had hidden this behind a different transient | The settling run is 600 ns: 4.10 ps with a spread of 0.34 ps at ss |
## Loop gain and the ring's tail

The ring tables behind these entries are listed in the loop gain page, each with its command.

| Failure | Cause | Fix |
|---|---|---|
| The loop gain Icp·Kvco/N at the hold points spanned 4.71 to 1 over tt, ss and ff, 6.37 with Icp mismatch, against the 3.5 budget. The present filter gave 3.80 to 28.07 MHz and 45.97°, and no filter held 5 to 25 MHz and 50° | The fixed tail device and the vctrl device shared the tail node and ran into triode, so Kvco/f rose, peaked near 0.40 vdd and fell across the window. Icp scaled with N added the 1.5 to 1 ratio of the targets | A linear tail current (a degenerated vctrl branch and a resistor-set branch, mirrored at 20 into one tail device), 90 nm stages, and Icp at 100 µA at every N |
| Ring tables of the candidate at ss 125 °C: the run at vlo aborted at 17.1 ns with "timestep too small" at vcon#branch | A numerical fault of the deck, not of the circuit. The node voltages were smooth up to the abort, which fell on a band-code breakpoint, and with a resistance on vcon the abort moved to vctrl#branch. Both were ideal sources straight on gates | The tuning deck drives vctrl through 20 Ω onto 1.36 pF and vcon through 1 kΩ onto 100 fF. The aborted run then passed at 2 ps, as it also did at 1 ps with the ideal sources, and the whole ss table followed |
| A ring table at ff failed its parse with "crossings out of order" | ngspice interpolated the first crossing from the step before td, 0.45 ps ahead of the measurement window | The parse accepts a first crossing up to one largest step ahead of the window |
| The candidate still flattened at the top of the window: at ss code 50 Kvco/f fell from 0.516 to 0.263 /V across it | Nvi had 60 mV across it at vhi, because the lvt PMOS diode took 0.38 V, and Nfx was in triode as well | slvt PMOS mirror of 32 fins (Nvi then has 0.17 V at vhi) and Nnd and Ntail at 12 and 240 fins |
| With that fix the bands that hold 6.0 GHz at ss overlapped by 2.57% at the nominal window, under the 3% row (candidate 2.95%, ring before the change 4.07%) | A large fixed share (Rfx 7.5 kΩ) left each band a small tuning range at ss, about 8%, against a 5% band step | Rfx 10 kΩ: least overlap 5.41% at ss with the same stages and bank |
| Code 63 at ff -40 °C gave crossings out of order and a period that moved by 4% within its segment | The ring runs near 11 GHz there. The tuning deck cannot measure it, and the prescaler was not designed for it | The ff tables stop at code 44. The range_high row is set at ss, where code 63 gives 8.19 GHz at vhi. Open: the band search never selects code 63 at ff for a target of 6.0 GHz or less, but nothing has checked the prescaler there |
| Loop bench at ss with the new ring: locked = 0, although the settling run locked, every fb period of the ten-cycle transistor run held 24 ring cycles and the correction was positive (static error 3.07 ps) | fb's mean period in the ten-cycle run was 0.53% short against the 0.5% tolerance, so the transistor ring at the fitted vctrl ran faster than the fitted oscillator (0.14 to 0.20% before the change). Likely cause, not yet shown: the new tail settles more slowly after a step. At ss code 58 the tuning deck gives 6.0177 GHz at 0.3085 V after 0.5 ns of settling and 6.0235 GHz after 2 ns (1 ps step), so the probe's settling explains about 0.1% of the 0.53%, and the rest is not explained. A tt ring table failed the same way, its period still moving by 1.2% after a band step | Open. The tt table was retaken with 1 ns of settling. The loop's probe needs a longer settling time, and the remaining 0.4% must be found before the loop bench runs again |

## Loop bench on the linear-tail ring

| Failure | Cause | Fix |
|---|---|---|
| Loop bench at ss: the ten-cycle transistor run read fb's mean period 0.53% short against the 0.5% tolerance, although the settling run locked and every fb period held 24 ring cycles | The fitted oscillator, taken from the tuning probe at the preset vctrl, missed the transistor ring in the loop deck by 0.53% (0.14 to 0.20% with the fixed tail). About 0.1% is the probe's 0.5 ns of settling after a band step, which the linear tail's mirror needs longer for. The rest is not explained | The ten-cycle run is taken once more, from the vctrl that the transistor ring's own count asks for, when every period held N cycles but the mean period missed. The count, period and correction rules are unchanged and judge the second run. The cause of the remaining 0.4% is open |
| Ring bench at tt 125 C and ff 125 C on the linear-tail ring (CI run of commit 8d80391): a code step's period moved -0.57% and -0.42% between its last two groups of two cycles, so the bench stopped | The linear tail's mirror takes nanoseconds to settle after some code steps at 125 C, longer than the half to 2.5 cycles that the fixed-tail ring needed | A step that has not settled is given 2 ns more and the codes run is made once more; a step still unsettled then stops the bench |
| Corrector bench at tt, 4 GHz, 35% input (CI run of commit 6763661): seed 1's amplifier sweep read vcon at 1.7e16 V at every point, and the bench stopped | The DC operating point of the amplifier alone converged to a false solution at the sweep's first point | vcon starts from a nodeset at mid-supply; the same deck then gives 0.609 V at balance and a rising curve |
| Model bench on the linear-tail ring at tt, ss and ff (CI run of commit 6763661): the ring table stopped with "period still moving" (up to 1.9% between two cycles) and, at ss, a point whose two cycles did not fit their window | The ring table settled 0.25 ns and a cycle after each code step, too short for the linear tail's mirror, and the floors taken at 0.75 of the probed chord lay above some codes of the less convex curves | 1 ns of settling after each step and floors at 0.6 of the chord |
| Model bench at tt after the ring table was mended: the corrector wake deck stopped with too few parameters for dcc_filter | The deck in `benches/blocks.py` still wired the filter without the en port that the standby repair added | The filter's en is tied to dcc_en, as in the analog top |
| Model bench at tt on commit 7b85745 (signoff sim): the noise budget stopped because halving a ring kick changed its shift per coulomb by 19.4% | Not the kick's size: the same deck with every kick at zero charge read an advance of 0.41 ps in each five-cycle window. The ring was still settling from its start (periods 193 ps falling to 167 ps over the first 2 ns, as the linear tail's mirror charges), and the fit of one period to the settled edges of every window took that drift for a shift of each kick. 2 fC kicks then read 31.5% and 1 fC ones gave no sensitive halved kick | The kicked run is read edge by edge against the same deck with every kick at zero charge, so the start-up drift and the divider's load pattern cancel; kicks of 1 fC (2 fC still read 10.4% at one phase). At tt the halved kicks then agree within 2.0% and the edge shifts sit within 13.7 fs rms of their stretch means (`RECOLO_CORNER=tt python3 model/noise_budget.py`, schematic) |
| Model bench at ss and ff on the linear-tail ring (signoff sim): the ring table stopped with "crossings out of order" | The runs at 2 ps steps interpolated a first crossing 1.4 ps (ss) and 1.1 ps (ff) before td, and the parse allowed one step of 1 ps, the module's default, whatever the run's own step | The parse allows the run's own largest step |
| Model bench at ss (signoff sim, commits 23baa7e and 7648a1e): the ring table missed its check code 16 by 1.01% at 125 C and vmid, and once measured there, code 40 by 0.55% at vlo | The ratio to 25 C was a parabola over the code at the window's two outer points, interpolated over vctrl and bent through code 40 at vmid. On the linear tail the ratio moves with vctrl differently at each code (at ss 125 C code 16 gave +4.0% at vlo and -3.9% at vhi, code 63 -2.0% and -8.9%), and it carries the bank's bit pattern (code 40 sat beside 32, not halfway to 48) | Each end temperature is measured over the same 12 codes and 2 checks as 25 C at every vctrl point and fitted the same way; the sizing of its segments keeps the 25 C run's floors |
| Model bench at ss and ff: the ring table stopped with "period still moving" (1.3% at ss 125 C after the probe's step from code 31 to 63) | The linear tail's mirror needs more than 1 ns after a step of 32 codes at ss 125 C | A point still moving is taken once more with 2 ns more after every step; a second miss stops the bench |
| Model bench at ff (signoff sim, commit 23baa7e): the noise budget's pump deck stopped with no operating point at -40 C, through gmin and source stepping | With up and dn both on, the pump's replica node has no DC path | Every node of that deck has 1 TOhm to ground (rshunt), 0.7 pA against the pump's microamperes; the ff budget then gave 2.39 ps (`RECOLO_CORNER=ff python3 model/noise_budget.py`, an estimate) |
| Model bench at tt on the linear-tail ring (signoff sim, commit 5e34592): bw_max_mhz 25.10 against 25, at -40 C and N = 16 with the seed of the highest Icp (x1.18) and R at x1.2; the least was 6.13 MHz at ss (125 C, N = 20) | The loop's gain spread, 4.1 to 1 over bands, temperature, Icp mismatch and R, sat 0.4% off centre in the 5 to 25 MHz window | R1 2.55 kOhm from 2.65 kOhm, which moves every bandwidth down by about 4% |
| Model bench at ss (signoff sim, commit 5e34592): relock_ns 8000, the test's limit, in all four relocks, while lock and ramp passed | The model's corrector was fitted to a wake run whose eq pulse was 1 ns, where the logic holds dcc_eq for three reference cycles. At ss the duty came out of that pulse at 72% and had not settled 29 ns later, so the first-order fit gave final duties of 41.07 and 58.79% (misfit 5.5%), outside 50 +-2%, and the model never relocked | The wake run holds eq for 12 ns, as the logic does, and runs 30 ns after it, once more 30 ns longer when a fit misfits by over 2% or leaves the band. At ss the duties then settle to 51.14 and 48.63% within 29.1 ns of eq, and relock_ns is 736 (signoff sim, commit efbcda0) |
| Model bench at ss (signoff sim, commits 5e34592 and efbcda0): the noise budget stopped because a halved 0.5 fC kick read 11.9% more shift per coulomb than the 1 fC kicks around it | Edge by edge against the unkicked run, the kicked ring's lag keeps growing by 50 to 100 fs a cycle between kicks: every kick leaves charge on the tail node, whose slow return moves the frequency by about 0.05% for longer than the five-cycle window, and a window then also carries the slow part of the kick before it | Open. The bench now leaves jitter_ps unmeasured when the budget's own checks fail and keeps its other rows; the budget names the slow part as left out. A measurement of the tail's slow response (its time constant and the phase that it adds), or windows long enough for it, is still to be built |
| CI run of commit bcc3740: the model bench stopped at ff in the noise budget's pump deck, no operating point, so every model row at ff had no value in that run | 1 TOhm on each node had mended the deck once, and failed again with vctrl 9 uV away (0.330301 V against 0.330310 V): the floating replica node leaves the operating point marginal | 10 GOhm on each node (rshunt), which converged at ff, tt and ss and moved the tt output noise by 1e-5; `signoff sim signoff/recolo.toml model --corner ff` on commit 22f3aac then met every model row at ff, jitter 2.54 ps (estimate) |
| Noise budget at ss, alone (`RECOLO_CORNER=ss python3 model/noise_budget.py`, commit 1db6b91 with twelve-cycle windows): a halved kick read 28.1% off the full kicks around it | The kicks were timed at the nominal 166.67 ps, and the ring ran at 166.01 ps, so each twelve-cycle window slipped 0.05 cycle; the triplet's kicks fell at phases 0.41, 0.46 and 0.51, where n1's shift per fC rose from 414 to 991 fs | A 4 ns probe run of the same deck gives the ring's own period, and the kicks are timed by it; the halved kicks then read within 1.8% at ss |
| Noise budget at ff, alone, after that fix: no halved kick fell where the ring is sensitive, so linearity was untested | Both triplets (a quarter cycle apart) landed where n1's shift was about 300 fs, under half the largest stage shift | Four triplets a quarter cycle apart; ff then read within 1.1%, tt 1.3%, ss 1.8%, with jitter estimates of 2.49 ps (tt), 2.10 ps (ss) and 2.46 ps (ff) from those standalone runs on commit f0c4027 (estimates from simulated sensitivities and device noise) |
| Model bench at ss (signoff sim on commit ad3559a, where the kicks read within 0.6%): jitter_ps = 203348, all of it ring thermal noise, free-running +18.5 dBc/Hz at 1 MHz | At one of the twelve bias points n3 sat at the output buffer's first threshold; buf and out had no DC load in the frozen deck, and the second inverter's (nb2n) noise reached n3 at 1.2e-10 against about 1e-22 for a stage device | buf and out are frozen at their levels like the held nodes, with no sense, so the buffer, which the budget leaves out, stays out; the same bias point then gave 2.54 ps (`noise_budget.budget` at code 58, 0.2988 V) |
| Noise budget's pump deck: the 10 GOhm shunt was a numerical mend | Without any shunt the deck fails its operating point at ff -40 C at vctrl 0.40, 0.45 and 0.50 vdd, and with the replica node held at vctrl it converges at all three and at tt and ss | The deck holds the replica node at vctrl and has no shunt; at tt the pump's output noise moved by under 1e-5 against the shunted deck |

## Ring tail at a ratio of 5

Each run is named in the loop gain page's Ring tail section (schematic; jitter figures are estimates).

| Failure | Cause | Fix |
|---|---|---|
| The noise budget's tuning read the gain at 6.0 GHz as 5.32 and 6.43 GHz/V at tt and ss on the ratio-5 tail, and 5.09 and 4.82 GHz/V on the ratio-20 tail, where decks given 8 ns to settle read 4.68 and 3.10 GHz/V on both | vctrl_for fits a parabola through three points 10 mV apart, and the first is read 1.4 ns after the ring's enable, while the tail is still settling (0.93 and 1.70% low at tt and ss on the ratio-5 tail, 0.67 and 0.93% on the ratio-20 one). That point reads low, and the slope high. At ff the tail settles sooner and the readings agree. With the high gain the budget's loop is wider, so its jitter reads low: 3.91 and 3.39 ps at tt and ss on the ratio-20 tail against 4.05 and 4.11 ps at the settled gains | `benches/ring_tuning.py` reads every point 4 ns or more after the enable and after its own step (commit 867d998); in a check run on commit a3df236 the model bench's table read codes 56 to 60 at ss 125 C and 0.30 V within 0.03% of the same run given 4 ns after each step, so its 1 ns and a cycle after each one-code step was kept |
| The budget at ss on the ratio-5 tail, at the settled vctrl of 300.75 mV, stopped in its kick run with "timestep too small" at vcon#branch at 12.5 ns (1 ps steps) | The numerical fault met earlier in the tuning deck: the kick deck holds vcon and vctrl with ideal sources straight on gates | The kick deck drives vctrl and vcon as the tuning deck does, through 20 Ω onto 1.36 pF and 1 kΩ onto 100 fF (commit 225f648). The same point at 300.8 mV had run through and given 2.39 ps |
| `make whole` at ss on the ratio-5 ring, before the mend above: the whole transistor loop locked with vctrl at 300.7 mV, against the fitted oscillator's 308.5 mV, and its phase error undershot to -118 ps against -26 ps in the settling run (the pending row loop_transfer_ss) | The fit came from tuning decks read 1.4 ns after the ring's enable, so it put 6.0 GHz about 0.6% high in vctrl | Tuning reads 4 ns after each step (commit 867d998). `make whole CORNER=X` on commit 482e6c5 held 312.09, 300.73 and 329.63 mV at tt, ss and ff against fits of 312.10, 300.75 and 329.64 mV (README) |
| The CI run of commit 5c17b5c: the loop bench at ss stopped in its model agreement with "0 C lies outside the ring table's 75 to 175 C" | The model's analog kernel loaded its ring table in an initial block at time 0, and Icarus ran it before the step test's own initial block set the temperature; the tt and ff tables happen to span 0 C | The kernel waits for the other time-0 statements (#0) before it reads the temperature (commit c98b908), with a step test at 125 C against one at 25 C |
| The same CI run: the planted fault ring_bank_bit4_value was not caught, because the ring bench at tt 125 C stopped with "period moved -0.559% between its last two groups of two cycles" in its second run instead of missing band_overlap | A step that had not settled got 2 ns more and one more run, and the ratio-5 tail needs about 4 ns | An unsettled step gets 4 ns more, up to three runs in all (commit 041bd32); with the fault applied to a copy, the ring bench at tt 125 C on that commit read band_overlap 0% (a miss), and 6.16% without it |
| Ring tables at ss 125 C and ff -40 C (commits 867d998 and e052537) stopped with "period still moving" at 0.39% and 0.52% between the halves of a point read 4 ns after its step | The check had been tightened to 0.1%, then 0.5%, below the spread of settled halves: interpolated crossings at 2 ps steps and the counter's load, which changes from one prescaled cycle to the next | The check is back at 1% (commit a3df236); the 4 ns of settling is what settles a point |
| The CI runs of commits d0ae9be and 0358add: the loop bench at ff stopped in its standby run with "timestep too small" (at 23.0 ns on the reference's node at 5 ps steps, at 13.0 ns on the counter's supply meter at 1 ps), so lock_corners, phase_error and model_agreement had no value at ff | The deck with the pump's standby copy, at ff -40 C under trapezoidal integration; the same deck ran through with gear at 5 ps. The cause inside the deck is not isolated | A standby run that stops is taken again with gear at 5 ps (commit ab215ef); standby holds every block still, so gear's damping does not move its figures |
| The CI run of commit d0ae9be: band_overlap at ss 125 C read 3.42% (codes 59 and 60), against 3.44% on the ratio-20 tail and 3.54% on the ratio-5 tail with the earlier ring bench; the row's 3% is met | The earlier bench read a code reached by a step of several bits before the tail had settled (code 60 from 59 flips three bits), and that code read low, which widened the overlap. The ring tables show the same pair at 4.37% at the nominal window with settled reads | Not mended: the overlap at ss 125 C is the bank's, and the bank has not been changed (signoff/pending, band_overlap_ss_hot) |
| The tail's settling run stopped with "the settling run saved no i(vring)" | ngspice writes a vector's name as the deck asked for it, i(Vring) | The reader folds the names to lower case |

## Crossings

The crossings are run by `make crossings` (`benches/crossings.py`), outside CI. The first run was on commit 4ee047c, before the mends below.

| Failure | Cause | Fix |
|---|---|---|
| Corrector bench at ss -40 C (slow cold crossing): the bench stopped because the standby current moved from 70.9 to 74.0 uA between its last two 5 ns windows | At slow cold the standby nodes settle more slowly than the 30 ns run | An unsettled standby run goes on from its end state, at most twice more; at slow cold the second run settled |
| The same crossing after that mend: seed 2's amplifier sweep failed, "does not reach 0.345 V within 120 mV" | The sweep's output wiggled near the low rail (40 falling steps between 0.03 and 0.17 V), far from vcon, and the bench asked for a rising output over the whole sweep | Only a single rising crossing of vcon is asked for, interpolated between its two points; `signoff sim signoff/recolo.toml corrector --corner ss --at temp=-40 --at din=0.35 --at fin=6e9` on commit 73cd78c then met both duty rows (49.07 to 51.28%) |
| Window trip points at ff 125 C and 0.665 V (fast hot low crossing): lo set at 200.88 mV, cleared at 199.88 mV and set again at 198.88 mV on three successive samples of the falling ramp, so the trip measurement stopped | The holder's write devices loaded the latch by the held state. Both latch nodes rise about 0.28 V together before they split, which half opens the writes, so each decision was pushed toward the opposite of the last (probe run of the trip deck at ff 125 C: 12.5 ps after an edge 0.16 mV below vlo with lo held high, lo_set led by 0.42 mV, and 5 ps later lo_clear led and lo cleared). With vctrl held at fixed offsets the lo output alternated every cycle from 0.5 mV below vlo to 1.0 mV above it, also at 1 ps steps, and narrower bands (0.25 to 1.75 mV on lo, up to 0.5 mV on hi) were found at every corner | Each latch node drives two minimum inverters ahead of its write device (commit 226d224). No fixed offset alternates at any corner or crossing at 0.25 mV steps, `benches/blocks.py window` runs to its end at all four crossings, and the tt, ss and ff trips moved by at most one 1 mV ramp step. The window's power rose by 0.14 to 0.21 uW and its output delay by 7 to 15 ps, within the 2 ns evaluation phase |


## Doubled wire loads

| Failure | Cause | Fix |
|---|---|---|
| `make wires` on commit 32dafb8: the model bench at ff with 0.30 fF stopped in its window trip run with "timestep too small" at 8.0 ns in the reference's kit inverter, and signoff sim then left every model row out of values.csv, at every corner | A numerical stop of the 5 ps run; the same deck at 2 ps steps runs through and gives trips of 220.99 and 440.51 mV | A window trip run that stops is taken again once at 2 ps (commit fb363f5); the wire table reads each run's own log, and the model rows were rerun on fb363f5 at both loads (all met) |
| With the wire loads doubled, duty_wide_high (stretch) read 52.03% at ss, 6.0 GHz and 75% input, and duty_high 51.999% at 65% (`make wires` on commit 32dafb8) | Seed 1's clk_p and clk_n split to 48.2 and 52.0%. Its amplifier needed vcp − vcn of −60 mV to give the vcon of balance (gain 5.5 at ss), and the filter leaks differentially: the pump's steered source and sink nodes carry C(vcp − vcn) from one side to the other at every edge, like a resistor of 1/(C·f) between vcp and vcn, so the loop settles where the duty error feeds that leak. The doubled wire load adds to C on those nodes. Seeds with −2 to −25 mV split by 0.2 to 0.9% | Every device of dcc_ota is four 60 nm instances, and Cout is 60 fF for the doubled gm (commit d77bd00): the gain at ss rises from 9 to 16, the four offsets average, and seed 1 needs −20 mV. `make wires` on 8cfb41f gives 49.03 to 50.98% over every point at both loads except ff 4.0 GHz 75% (no value, see the pending list), ss 6.0 GHz 75% 49.03 to 51.00% at 0.30 fF |
| `make wires` on commit 8cfb41f: the model bench at ss stopped at both loads with "a time constant of 74.67 ns does not fit a 29.7 ns span", so every model row at ss had no value | With the four-instance amplifier the corrector's duty moved from 48.0 to 46.6% in the 4 ns after the eq pulse before it turned and settled at 50.1% (the common mode leaving the eq level moves vcon), and the first-order fit from the first toggling cycle cannot follow a turn | The fit starts where the duty lies farthest from its end (commit adcb4ff), and the time to 50 ±2% counts from the release as before; the model rows at ss were rerun at both loads |
| `make wires` on commit b4a54be: the loop bench at ff with 0.30 fF stopped in its standby run under gear at 5 ps too, with "timestep too small" on the reference's node at 5.02 ns, the end of a reference edge, so lock_corners, phase_error and model_agreement had no value there | The reference input is the stiff node: the bench's 50 ohm source into about 0.5 fF (wire and refbuf gates), a time constant of some 25 fs. In copies of the deck, trap ran through at 5 ps with 3 fF on the node or a 1 kohm source (45 s each), rshunt of 1 Tohm did not help, gear at 1 ps stopped at 9.0 ns, the next edge, and gear at 2 ps ran through (98 s) | A standby run that stops under gear at 5 ps is taken again with gear at 2 ps (commit 2e7da0d), and the loop bench at ff was run again at both loads on that commit for the wire table; the mend at the cause, the reference driven through a kit buffer as a PHY would, is in the section below |
| `make wires` on commit b4a54be: the corrector bench at ff, 6.0 GHz and 75% input with 0.30 fF stopped with "the amplifier's sweep is not a rising input with outputs between the rails", so duty_wide_low and duty_wide_high (stretch) had no value there | The amplifier's DC sweep for seed 1 converged to vcon at -3.8 kV over its whole upper half, a false solution of the amplifier alone, as met before at ss and at tt 4 GHz; the nominal balance that places the sweep moves a little with the load | Every node of the sweep deck carries 1 Tohm (commit b3500b6), which moves the nominal sweep there by at most 27 uV; the point at both loads on that commit gives 49.52 to 50.35% at 0.15 fF and 49.49 to 50.41% at 0.30 fF |
| `make wires` on commit b4a54be: the corrector bench at ff, 4.0 GHz and 75% input with 0.30 fF stopped with "a cycle is more than 20% off the median period" (stretch rows duty_wide_low and duty_wide_high) | Seed 3 from its low preset (read from the run's waveforms): no glitch, but clk_p's falling edge, and with it clk_n's rising edge, moved by up to 100 ps from cycle to cycle in a pattern of four to five cycles that decayed over about 5 ns, while vcp, vcn and vcon rang near 1 GHz (vcon 231 to 249 mV). clk_n's cycles spread 136 to 372 ps, against 250, up to 3.4 ns into the run, past the 3 ns that the bench lets a run's first cycles be anything; clk_p's period and ring_out ran regular. A per-cycle loop: the input stage's pull-up kick on vcon sets the next pulse width, little damped by the amplifier's Cout with the loads doubled. The same point at 0.15 fF gave 49.50 to 50.29% | Tried on a copy: 125 fF between vcp and vcn, worse (cycles 41% off 3 ns after the preset). Kept: the amplifier's Cout at 90 fF, from 60 (commit a68ffed): 13% at 3 ns, and the point gives 49.51 to 50.27% at 0.30 fF and 49.53 to 50.26% at 0.15 fF. `make wires` taken again for the model, loop and corrector rows on a68ffed (doc/wire_loads.md): every row holds at both loads, duty 49.04 to 51.35% over every point at 0.30 fF (ss 6.0 GHz 65% the widest, 51.02% before); the wake at ss is slower, 36.4 ns against 31.1 at 6.0 GHz 75% with 0.30 fF |
| `make wires` on commit b4a54be: every model bench run, at both loads and every corner, was stopped by signoff after 40 minutes, so the model rows had no value | Six model benches (each about 50 CPU minutes and ten simulations side by side) ran beside the rest of make wires and, from minute 70, beside a whole release check on the same 8 cores (load average 32 to 42); in CI a model bench takes about 23 minutes | The model rows were taken again on commit 8490995, three benches at a time (the first three beside a CI run): met at both loads at tt and ff; at ss see the next row |
| The model rows at ss with 0.30 fF (rerun on 8490995) have no value: the bench stopped with "zero charge lies outside the offsets swept (-8.1 to 8.0 ps)" in one of its pump characterisations; the same rows at 0.15 fF, and at tt and ff at both loads, are met | Seed 2 at the low end of the window (vlo) at 125 C: its net charge was positive at all three offsets of the model's short sweep (-8, 0 and +8 ps), the zero-charge offset being about -9.6 ps (-7.8 ps at 0.15 fF; read from the run's own waveforms). The bench does not extrapolate. The offsets of every seed grow with the wire load (seed 2 at mid-window, 125 C: -3.5 ps at 0.15 fF, -4.3 ps at 0.30 fF), well inside the 30 ps phase_error row | A charge sweep whose charges all lie on one side of zero is taken again with one more offset a largest step further out, at most twice (commit 74e481c), with tests on an ideal PFD and pump. The model rows at ss with 0.30 fF (`signoff sim signoff/recolo.toml model --corner tt,ss,ff --at cwire=1.5e-16,3e-16 -j 3` on commit a68ffed) then ran through: seed 2 swept again to -16 ps gave -9.97 ps, and every model row is met at both loads and every corner (relock 728 ns at ss with 0.30 fF) |

## Sign-off cost

| Failure | Cause | Fix |
|---|---|---|
| `.ci/run` on a fresh clone of commit 7f1bdae with an empty HOME failed after 158 minutes: the model bench at every corner, one corrector point at ss and the flow bench were stopped at their time-outs, and the faults check then caught 1 of 4 faults | About 30 ngspice runs shared the 8 cores. signoff gives each bench command one core, but the model bench ran up to ten simulations side by side, nested with its ring table's three workers and the output path's and noise budget's pools, beside the three corners' model benches and the corrector points, so each run went at about a third of a core (14.6 us per device evaluation against 6.7 idle) | Every ngspice run takes one of eight machine-wide slots (flock'd files under /tmp, one a core, commit cc753d4), and the flow takes two for its two cores (96f8fa7). Fault copies and runs outside signoff share the same slots |
| Ring bench: maximum steps of 4 to 10 ps stopped with "timestep too small" at `xen.n_m0_d` | The ring's en node is stiff against the step, under gear, itl4=100, xmu=0.4, trtol=1, gmin=1e-10, with INVx2 driving en, and with en driven through 1 kohm (then at en itself) | The ring decks stay at 3 ps at most. Only codes whose fastest cycle allows 3 ps run at it, in their own deck, where that saves a tenth of the time points; a run that stops at 3 ps (ff -40 and 25 C) is taken again at 2.4 ps |
| Ring bench at ss 125 C: with the unsettled step run again alone and without its first 4 ns, band_overlap read 3.48% against 3.42% | Frequencies after code 32 differed by up to 0.16% between two whole runs, so the rerun's lead-in state moved the narrowest overlap | The 31 to 32 step, which changes every bit, keeps the tail's 4 ns in the first run, and only a step still unsettled is run again alone after the step before it (572a24e). Low and high rings in separate decks moved frequencies by up to 0.3% (they share the bit and en drivers) and were not kept |
| Corrector bench: steps over 3 ps erred in duty | Continuing 8 ns from one state at ss 6.0 GHz 50%, the duty erred by 0.08% at 2.5 ps, 0.3% at 4 ps, 0.5% at 8 ps and 1.3% at 10 ps, not monotonically, since it depends on where the steps fall on the edges; a coarse start continued at 2 ps kept a 0.3% state error | Preset and wake runs at 3 ps, trims at 2 ps (97028cf); the wake deck at ff stopped at 5 to 8 ps at `xdrive_1.n_m0_d` |
| Corrector bench at ss: each preset still needs about 32 ns, about 3 to 4 CPU minutes a point | The duty loop at ss has a slow, underdamped mode near 56 ns. With the 1 mV spacing of the presets in vcp - vcn alone, they differ by 1.27, 1.06, 0.36, 0.09 and 0.07% at 8, 16, 24, 28 and 32 ns; with the 6 mV common-mode spacing alone, never by more than 0.05%. The seed's estimated balance is 4 mV off its settled value, because the estimate leaves out the delay chain's mismatch | Open (corrector_cost). A balance fitted from a short run ranged from 217 to 406 mV of vcon with the window and was dropped, and tolerances (reltol 3e-3, vntol 1e-5, abstol 1e-10) cut Newton iterations by at most 12% with no gain in time |
| Corrector bench: every extension and preset start kicks vcp and vcn by about 1 mV within 30 ps | ngspice ignores .ic on the devices' internal drain nodes (126 `name#di` nodes, "IC on non-existent node"), which start at 0 V under uic | Open (corrector_restart_kick). Without uic a continued run matches an unbroken one within 1 uV, but the row figures move by 0.05 to 0.11% (ss 6.0 GHz 65% duty_max 51.29% against 51.19%), past a tenth of the margin, so uic stays until the rows are taken again |
| Model bench: ring table at 3 and 2.5 ps, pump sweeps at 4 ps, corrector wake at 3 ps | The codes ran 0.02 to 0.11% slower and bandwidth moved by up to 0.035 MHz (a tenth of the tt margin is 0.037); the pump gain moved by 0.5% and the offset by 0.25 ps; dcc_tau, fitted from the log of a small ratio, fell from 46.2 to 22.0 ns | All kept at 2 ps. Servo settles and standby runs take 100 ps steps (retaken at 20 ps if they stop), the leaked-wake pulse runs 5 ps, the divider 2 ps and the output path's settles 3 ps (8f62a8e, 8e6c63d), with every row at tt and ss unchanged to its printed digits |
| Loop bench: fixed 3 and 5 ps steps in the settling run put the static phase error 0.40 and 0.74 ps off a 1 ps run; 10 ps and longer at default tolerances stopped with "timestep too small" on fb's edges | The stops name node ref but fall about 200 ps after a reference edge; 3 fF on ref, rshunt, itl4, vntol and reltol did not cure them, and the cause is not found | The settling run steps at up to 10 ps with chgtol=1e-17 and trtol=3, within 0.08 ps of the 1 ps run over every cycle of the phase step, and is taken again at trtol=1, then at 2 ps, if it stops (e75b5b1) |
| Loop bench at ff: the tuning deck at 3 ps stopped with "timestep too small" at `xen.n_m0_d` | The ring's en node, as in the ring bench | The two-run form's tuning, probe and ten-cycle runs take the first of 3 and 2 ps at which the tuning decks run through |
| `.ci/run` on a fresh clone of commit 397071e: the model bench at ff stopped in its leaked wake ("timestep too small" at `xref.n_m0_d`, 2.53 ns into the kept pump's 5 ps run, 125 C), so every model row at ff had no value and the spec check passed 16 of 26 items; the run was stopped in its faults check | The leaked wake's pulses had gone from 2 to 5 ps steps on the strength of a tt run alone | A pulse run that stops at 5 ps takes every kept and woken run again at 2 ps, so both pumps keep one step (commit 6a0f418); the model bench at ff then gave every row as in the release check of 146d1d2, and the CI run of 6a0f418 passed |

## Static error and the reference drive

| Failure | Cause | Fix |
|---|---|---|
| The model judged relock and ramp_settle with the pump's mid-window offset (-3.46 ps at ss) at every vctrl, while the worst seed reads -7.87 ps at vlo and -5.70 ps at vhi at ss (model bench, `signoff sim signoff/recolo.toml model --corner ss` on commit 56da317, pump as before) | The fit took the offset and reset of the 0.45 vdd sweep alone, though the bench swept the pump at all three points, and the loop holds near vlo after a wake from the low end and through a cooling ramp | The model takes the worst seed's offset and its run's reset at vlo, mid-window and vhi and interpolates both at the running vctrl (commit 56da317); in that run relock's lo_warmer case rested at -6.58 ps at 209.9 mV, the offset interpolated there, and relock was 780 ns. The pump itself is resized in the rows below |
| Loop bench standby deck at ff -40 C: "timestep too small" under trap at 5, 2 and 1 ps, and under gear at 5 ps with 0.30 fF, at the end of a reference edge | The bench's 50 ohm source into about 0.5 fF on ref, a time constant of some 25 fs | Every loop deck drives ref from a kit inverter (INVx2_ASAP7_75t_R) on the bench supply, as a PHY's clock tree would (commit d2d1e9d), and standby takes the quiet runs' trap settings. Trap ran through at tt, ss and ff and at ff with 0.30 fF (`signoff sim signoff/recolo.toml loop` on commit 1bb770f), with phase error, agreement and spur within 0.03 of the CI run of 6a0f418, and the gear fall-back is removed |
| Loop bench at ff with 0.30 fF: "time does not rise" when reading the settling run | Steps under 1 fs after a reference edge printed as one repeated time at wrdata's default 9 digits | The loop's waveform files print 15 digits (commit 1bb770f) |
| Corrector bench at ff, 6.0 GHz and 75% input: duty_min read 49.34% in the CI run of 6a0f418 against 49.52% in the release check of 146d1d2, a move past a tenth of the stretch row's margin | The preset and wake runs had gone from 2 to 3 ps steps, against output edges of about 7 ps at ff. At 6.0 GHz at ff (`signoff sim signoff/recolo.toml corrector --corner ff --at fin=6.0e9`, both steps) 3 ps gave 49.34% at 75% input against 49.52% at 2 ps, and duty_max at 35% 50.51% against 50.37% | ff keeps 2 ps (commit 26ad0f1); tt and ss stay at 3 ps |
| Zero-charge offset at the window ends, worst of four seeds: -9.97 ps at vlo and -7.11 ps at vhi at ss 125 C with 0.30 fF, -7.87 and -5.70 ps with 0.15 fF, and -5.34 ps at vhi at tt with 0.30 fF (`blocks.pump_modes` at the widest seeded window, every corner, both ends and loads, schematic) | The servo amplifier's threshold offset put the replica node 44 to 53 mV above vctrl under seed 2 and about 30 mV below under seed 4 at every point (with only the amplifier mismatched, seed 4 still read +7.9 ps at vlo 125 C), and at vlo the 24-fin sink ran with 80 mV across it, its current moving 0.31 uA per mV of vctrl, with a gate beyond the servo's reach at -40 C | A first sizing (sink 48 and sink_on 64 fins, down switches 16 fins, a degenerated slvt mirror in the servo) brought vlo within 5 ps except +5.29 ps at ss 0.30 fF, left vhi 125 C over (-6.96 ps at ss 0.30 fF), raised Icp 1 to 2% and slowed the pump's wake from 10.2 ns and 1.16% to 65.5 ns and 8.95%, so it was not kept. The kept sizing (commit 80ac6c8) repeats the amplifier's pair and mirror devices as eight instances each, so their offsets average, and widens the sink to 48 fins and sink_on to 64 with the down switches at 8 fins: the worst seed is within 4.2 ps at every point, end, corner and load (ss 0.30 fF, vlo, 125 C, -4.17 ps), and Icp at mid moves by at most 0.2% at tt |
| Pump wake after the sink was widened: 67.9 ns and a 5.88% sink error at ss 125 C with 0.30 fF | The 1/8 standby copy held the sink gate 4 mV high, because its sink runs at its own gate voltage and its source across a larger drop than the main cells' | Rcopy trimmed from 6.4 to 7.25 kohm (7.0 k gave 35.3 ns and 1.97%, 7.4 k 39.4 ns and -1.13%): 0 ns and 0.41% there. At ff 125 C the woken pump's worst lone-pulse error is 5.88% for three pulses against 2.91% before, because the wider sink runs at a lower gate overdrive while the servo is cut off (pending row pump_wake_ff) |
| `.ci/run` on a fresh clone of commit 81c8020: the jitter row had no value at ff, because the model bench's edge noise deck stopped ("Transient op failed, timestep too small" at the third switching node, singular matrix at `n.xpfd.nup_hold_n#di` and `vsense13`), so the spec check passed 25 of 26 items and the run was stopped in its faults check | At ff -40 C, with the pump's eight-instance servo, the operating point with refbuf and PFD nodes held by sources did not converge under gmin or source stepping | Every node of the edge noise deck carries a 1 Tohm shunt (rshunt, commit ca71872), as the pump and corrector decks do; the same deck with the shunt ran every edge, and the currents of the others matched the failed run's to seven digits |

## The corrector on IHP SG13G2

| Failure | Cause | Fix |
|---|---|---|
| A seeded preset run at tt, 1.5 GHz and 50% input lost output pulses about every 4 ns, with vcp and vcn swinging 0.16 to 0.65 V, though each run was preset to the nominal balance (corrector bench, first SG13G2 runs) | The preset moved vcp and vcn but not the inner node behind each MIM capacitor's 55 mohm series resistor, so the capacitors kept their old charge; and uic started every device's inner nodes, which .ic can't reach, at 0 V, so the gates' charge pulled vcp from 0.42 to 0.26 V in the first picosecond | A preset moves each kit capacitor's inner node with its plus node (`capacitor_followers`), and every SG13G2 run starts from an operating point with its .ic nodes held instead of uic. The same seed then settled at 50.56 and 49.28%, both presets within 0.05% |
| The signal path's duty gain came out at 0.8 to 7 /V of vcon (steepest at 75% input), against the 0.67 to 0.95 /V that the loop leaves were sized for on a stand-in path, and the closed loop limit-cycled with vcon swinging 0.38 to 0.71 V over about 30 ns at ss and lost cycles at 25 and 75% input (`signoff sim signoff/dcc_sg13g2.toml corrector` at tt, ss and ff, merged leaves) | The loop's crossover scales with the path's gain, and the filter's upper pole and the half-period delay took the phase at the high-gain points | The pump runs at 3.75 uA against a 2.4 pF, 5 kohm Miller branch (commit 7b64679), which a small-signal model of the loop puts at 2.5e7 to 9.5e8 rad/s of crossover with at least 47 degrees over the whole range of gains |
| At ss, 1.0 GHz and 35% input clk_p settled at 52.2% and clk_n at 47.6% under every seed, Dp - Dn 4.2% at every threshold from 0.2 to 0.95 V | Not mismatch: the pump balanced at unequal pin duties, with about 70 mV of clock ripple on vcp and vcn (20 uA for half a period into about 100 fF), which the sense pair and switches turn into a differential current | A smaller pump current, pump switches of 0.5 and 0.3 um and 100 fF of bypass on each side (commit 54d80af), because the shared source and sink nodes also swing by vcp - vcn at every edge and act as a conductance across the filter (about 0.05% per mV) |
| A pump at 1/8 of the current with its sense pair at 1/8 width and 210 fF at vcon settled at every ff point tried (48.86 to 51.02%) but stuck at tt and ss: right after the wake pulse vcn fell to 0.11 V, vcon railed at 1.17 V and clk_p stayed low, recovering 28 mV per 12 ns (trial run, not kept) | The small pump current slews the 1.2 pF Miller capacitor too slowly to pull the nodes back | Not kept |
| The same trial's wake at tt and ss: vcn at 0.11 V and vcon at 1.17 V after the eq pulse | The 1.2 pF Miller capacitor emptied only through Rzero (about 18 ns against the 12 ns pulse), so some 0.45 V of leaked charge remained | Two switches short the Miller node to vcn during the wake pulse (commit 7b64679); wake 50 to 126 ns at every corner (`signoff sim signoff/dcc_sg13g2.toml corrector`, commit 54d80af) |
| ff 125 C: "the pump's net current crosses zero 0 times" in a seed's balance sweep | Seed 3's sense-pair mismatch put its balance under the sweep's 0.3 vdd | The sense pair is 0.76/2 um, the same current density at four times the area (commit 54d80af) |
| ss 1.0 GHz 35%, ff 1.5 GHz 25% and 65% and ff 1.0 GHz 75%: "a figure is not finite", every finished seed within 48.09 to 51.97% (commit 54d80af) | Both presets of a seed rode the same slow tail and agreed within 0.2% after 40 ns, so the run stopped while its last cycle was still more than 0.5% from the final mean, and the settle time was NaN | The bench extends a seed's runs until both presets agree and have settled |
| The CI run of commit 5e4d035 exited 1 after 75.8 minutes: signoff/dcc_sg13g2.toml gave SIGNOFF FAIL with drc, lvs, pex and lef in error, "no cell has a layout yet", while its spec check was open only on the pending rows; its exit code was also missing from build/ci | The leaves have empty layout keys, and the drawn checks fail rather than pass without a layout; the exit code lived under build/, which the runs may rewrite | dcc_sg13g2:drc, lvs, pex and lef stand on the pending list until the leaves are drawn, and CI keeps logs and exit codes in a temporary folder (commit 7d6848c) |

## The corrector drawn on IHP SG13G2

| Failure | Cause | Fix |
|---|---|---|
| dcc_input: "Min. Metal1 area 0.09" at a via, then M2.b beside a single via (`signoff run` on a scratch copy of signoff/dcc_sg13g2.toml, `--only drc,lvs,pex`) | The via_stack PCell's pads around one via are under the metals' minimum area | `kit.via` adds a square pad of the minimum area on each metal of a single via, and the in stub's via moved clear of out's strap |
| Shorted vcp and vcn in dcc_filter's LVS, and V1.b in outbuf | The via_stack PCell draws 2 by 2 vias unless told otherwise, and its wide Metal2 bridged neighbouring straps | Every via passes its column and row counts; a via that lands on a strap in a dense row is drawn bare, without pads |
| NBL.a and NBL.b at the vdd taps of outbuf, dcc_pump and dcc_filter | The rule deck derives nBuLay under any NWell wider than about 3 um, and each ntap1 PCell draws its own 1.26 um square of it; the union left 1 um stubs and narrow notches | One long ntap1 under outbuf's rail, taps on a 3 um pitch in dcc_pump, and dcc_filter's NWell widened to cover its tap's nBuLay |
| pSD.b and EXTB.b between dcc_bias's rppd bars | The PCell's head implants are 0.04 um narrower than the block layer over the body, leaving notches between neighbours | One pSD and one EXTBlock rectangle over all four bars and their heads |
| pSD.j under dcc_chain's NMOS row, Sal.d beside dcc_bias's stop switch | A ptap1's pSD 0.23 um from the NMOS gates (0.30 needed), and the bars' SalBlock 0.19 um from the switch's Activ (0.20 needed) | The chain's vss rail and taps moved 0.1 um lower; the switch moved 0.05 um left |
| dcc_ota's LVS and pex stopped with "magic had not finished after 3 minutes" and an empty flat.spice, with Gat.b beside Mfoot | The poly stub to Mfoot's gate contact ended 20 nm short of the gate poly, so the gate floated and Magic wrote an infinite coupling that stalled ext2spice | The stub overlaps the gate poly's end |
| dcc_pump's first drawing extracted 1.18 fF from sink to vcn against 0.10 fF to vcp, and 0.59 fF from source to vcp | vcp and vcn ran on Metal2 at minimum spacing beside the sink and source lines | vcp and vcn moved to Metal3 on stacked vias: sink 0.27 and 0.16 fF, source 0.12 and 0.09 fF |
| The first extracted run at ss (`signoff sim signoff/dcc_sg13g2.toml corrector --corner ss` on commit 8f70fc4) missed duty_low and duty_high: 47.82 to 52.69% at 35% input and 1.5 GHz, every seed's clk_p 1.2 to 1.4% higher than on the schematics (seed 1 at 50%: 51.70 against 50.39%) | Runs of the same point with one leaf at a time back on its schematic, then with parts of the pump's extraction removed: the outbuf and the filter moved nothing, the pump 1.0%, its junction areas nothing and its wiring 1.1%, of which the clocks' couplings and the sink and source couplings each gave back most. The sink line on Metal2 crossed ckp's gate line and vcn's drain but not ckn's or vcp's, so ckp fed 45 aF into the shared sink node against ckn's 5 aF | The sink and source lines start left of vcp's drain, so that they cross both clocks and both drains (commit 0175298): ckn and ckp to sink 46 and 45 aF |
| The crossing ff at −40 °C with worst-case passives (`make crossings_sg13g2` on commit a2c08e5, extracted netlists): every duty point stopped with "pump_3: the pump's net current crosses zero 0 times" | The nominal common mode there is 386.6 mV (0.307 vdd), and seed 3's pump balance lies under the balance sweep's 0.3 vdd | The balance sweep starts at 0.15 vdd (commit f515e8e). `make crossings_sg13g2` on commit b81173e, with the 0.5 um pump switches, ended every point of the three crossings and met every row: duty 48.54 to 51.45% at ff, −40 °C with worst-case passives (doc/crossings_sg13g2.md) |
| Points of the extracted tt and ff corners and of the ff 125 °C crossing had not finished after their 15 minutes | Five corner and crossing runs were started side by side on 8 cores, so each point waited for ngspice slots; the runs themselves took about 4 minutes | Those runs are not counted; the CI run of 23d8bbc, alone, ended every point within 10.6 minutes on SG13G2 |
| The landing CI of commit 0507c3f failed with exit 1 after 76 minutes; recolo's sign-off passed, and the printed part of the output, its last lines, did not reach dcc_sg13g2's log, which was printed first | Not shown. The two configurations ran side by side, and in the CI run of 23d8bbc SG13G2 points took up to 10.6 of their 15 minutes queueing for slots behind recolo's benches; recolo's spec check took 51 minutes there against 58.6 here, as if it had the machine more to itself | .ci/run runs the configurations one after the other, prints each log when its run ends, and ends with every configuration's exit code, failed checks and verdict, so that the tail of the output names what failed (commit f515e8e). The CI run of 293cb16 so passed (exit 0) in 93.1 minutes, with SG13G2 points at most 7.3 minutes |
| duty_wide_high at ss on the extracted netlists read 52.12% at 25% input and 1.5 GHz (seed 4: clk_p 52.12%, clk_n 48.54%); at 50% input seed 4 still read 51.48/48.84% | Runs of seed 4 with the mismatch drawn in one leaf at a time, then in one group of the pump's devices: the pump alone gave 51.30/48.74% and its four steering switches alone 51.29/48.75% (NMOS and PMOS pairs about half each), the other leaves under 0.15%. A switch pair's threshold mismatch moves the source or sink node by that much at every edge, and the node's charge is a fixed differential current against the pump's 3.75 uA | The switches are 0.5 um long, from 0.13 (half the threshold spread), with dummies of the same length; the pump cell is 1.48 um wider. `signoff run signoff/dcc_sg13g2.toml` on the extracted netlists after the change (SIGNOFF PASS, spec alone in 18.1 minutes): duty 48.79 to 51.37% at ss and duty_wide_high at ss 51.15%, against 48.71 to 51.74% and 52.12% before |
