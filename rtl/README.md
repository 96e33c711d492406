# Recolo logic

The logic calibrates and supervises the PLL. It is synthesisable SystemVerilog, one module a file, with `recolo_logic` as its top. Everything runs on the buffered reference (`ref_buf`, 250 MHz) except a feedback counter and a reference watchdog, both clocked by `fb`. The reset `rst_n` is asynchronous and active low, and is released through a two-flop synchroniser.

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| `ref_buf` | in | Clock, the buffered reference |
| `rst_n` | in | Asynchronous reset, active low |
| `addr[1:0]`, `wdata[7:0]`, `we` | in | Register write port, sampled on the rising edge of `ref_buf` |
| `rdata[7:0]` | out | Register read data, one cycle after `addr` |
| `fb` | in | Feedback clock from the counter, up to 670 MHz during the search |
| `hi`, `lo` | in | Window comparator outputs, clocked by the analog block on the falling reference edge |
| `band[5:0]` | out | Band code to `b0` to `b5` of the analog top, 63 fastest |
| `m5`, `m6` | out | Divider and pump scale: N = 16 with both low, 20 with `m5`, 24 with `m6` |
| `pump_en`, `preset` | out | Pump enable, and vctrl tied to vmid |
| `ring_en`, `div_rst` | out | Ring enable, and divider reset |
| `dcc_en`, `dcc_eq` | out | Corrector enable, and its filter equaliser |
| `bias_en` | out | Bias, ladder and window enable |
| `lock`, `lol`, `stby` | out | Status pins, equal to the status bits, except that lock is low and lol high in reset and while the reference is lost |

Every output leaves a flop.

## Registers

| Address | Name | Bits | Meaning |
|---|---|---|---|
| 0 | CTRL | `[1:0]` n_sel, `[2]` restart | n_sel = 0, 1, 2 gives N = 16, 20, 24. Calibration restarts when restart = 1 is written or n_sel changes, and on no other write. A write with n_sel = 3 is refused whole and sets refused. restart reads 0 |
| 1 | STBY | `[0]` standby | 1 enters standby, 0 wakes |
| 2 | BAND | `[7]` override, `[5:0]` code | Reads the live band code. With override set, the written code drives the ring and drift tracking stops |
| 3 | STATUS | `[0]` lock, `[1]` lol, `[2]` stby, `[3]` cal_done, `[4]` cal_fail, `[5]` at_limit, `[6]` refused | lol and refused are sticky and are cleared by writing 1 to their bit |

## Operation

After reset the bias is enabled and vctrl is preset to vmid. The preset is held for at least 512 cycles (2.05 us) before any band search starts, because C1 charges through R and the ladder's Thevenin resistance. The ring and the corrector then start with the dividers held for four cycles, and the dividers are released on a reference edge.

The band search is a binary search over the six code bits, from the top bit down. Each step settles for 16 cycles and then counts fb edges over 256 reference cycles, and the trial bit is kept unless the count exceeds 256. After the last step the other code of the final pair is measured too, and the code whose count is nearer 256 is kept (the faster one on a tie). cal_fail is set when the kept count lies more than `CAL_LIMIT_FAST` counts above 256 or `CAL_LIMIT_SLOW` below it. After a failed calibration the loop stays preset with the pump off, and lock is never raised, until you restart it or the loop wakes from standby.

After a good search the dividers are reset for one cycle and released on a reference edge, so the first fb edge falls near a reference edge. Two cycles later the pump is enabled and the preset opens. From then on the lock detector counts fb edges over back-to-back 256-cycle windows. Lock is declared after four windows within one count of 256, and lol is set by any window off by two or more while locked. If eight windows pass without lock, the sequencer returns to a band search with the preset held. Drift tracking runs from the moment the preset opens, without waiting for lock. It steps the code up after 16 consecutive hi samples, or down after 16 lo samples, and then ignores the comparators for 512 cycles. At code 63 or 0 it sets at_limit instead of stepping.

lock is raised one cycle after the detector declares it, and falls on the same edge as the sequencer leaves tracking, so it is low from the first cycle of standby or a new search.

One meter serves both the search and the lock detector. The fb-domain counter is cleared from the reference side, and its enable is synchronised by two flops in the fb domain, so the window opens and closes in fb cycles with the same delay. The count is read 16 reference cycles after the enable falls. That covers the synchroniser and the last count for any fb above 47 MHz, well below the slowest fb of the search (97 MHz at code 0 and N = 24 in the tt table), so the count crosses into the reference domain as a quiet bus. For timing, the count bus is a quasi-static crossing and the clear and enable are synchronised, so no path between `ref_buf` and `fb` needs to meet a single-cycle constraint. The same holds for the watchdog below.

## Standby and wake

Writing 1 to STBY stops the ring, the pump and the corrector, holds the dividers in reset and keeps the band code. The lock detector, its fb counter and drift tracking are held in reset, so lock falls on the same edge and lol cannot be set while fb is stopped. The bias stays on, and preset and dcc_eq are held through standby so that C1 and the corrector's filter stay at their rest points.

Writing 0 wakes the loop without a search when the last calibration succeeded. The ring and the corrector start with the dividers held for four cycles, the dividers are released on a reference edge, and two cycles later the pump is enabled and the preset opens, with drift tracking armed at once. A standby entered during a search, or after a failed calibration, ends in a whole search.

## Reference watchdog

Every flop but those of the fb counter and the watchdog is clocked by `ref_buf`, so the logic stops with the reference. In lock the PFD then holds dn and vctrl falls to 0 V in about 120 ns, where the ring runs up to 39% slow, so the status must change without a reference edge. The watchdog does this in the fb domain, which keeps running, and it is armed only while lock is asserted.

The reference side moves a heartbeat (bit 1 of a two-bit counter) on every second reference edge, so it changes every 8 ns. A heartbeat that moved on every edge would be sampled at each of its transitions in lock, where the fb edges coincide with the reference edges. The watchdog brings the heartbeat into the fb domain through two flops and counts fb cycles since it last changed. After `WATCHDOG_CYCLES` quiet cycles it sets its lost flag, which at once clears lock and sets the lol pin through their asynchronous inputs. The count is sized at the slowest fb after a stop in lock. In the logic bench's parameter file (tt) the ring at the kept code runs at worst at 0.613 of its locked frequency with vctrl at 0 V (code 30, N = 16 and -40 °C, locked near vhi), so fb falls to 153 MHz, where 16 reference periods hold 9.8 fb cycles. The ss and ff parameter files of the release check on commit 9a0a2eb give 0.620 and 0.618 by the same rule, which the testbench's `slowest_fb` applies to every code that holds N × 250 MHz inside the window at each table temperature. With nine cycles and up to three more for the synchroniser and the change detector, lol rises at most 12 fb cycles (78 ns) after the last reference edge. With the reference running, a change of the heartbeat is seen at least every three fb cycles in lock and every seven at 670 MHz, so nine quiet cycles are never reached.

When the reference returns, the lost flag is brought back through two flops. That sets the lol bit in STATUS, sends the sequencer from tracking to a whole band search with the preset held, as after power-up, and clears the watchdog on the same edge. lol stays set until you write 1 to it.

| Crossing | From | To | How |
|---|---|---|---|
| Heartbeat | `heartbeat[1]` (`ref_buf`) | `ref_watchdog.beat_sync` (`fb`) | Two-flop synchroniser, and the watchdog acts only on a change |
| Clear | `watch_clear` (`ref_buf`) | every flop of `ref_watchdog` | Asynchronous clear. At its release every flop already loads its cleared value except the synchroniser and the lowest count bit, where either outcome is harmless |
| Lost flag | `ref_watchdog.lost` (`fb`) | `lost_sync` (`ref_buf`) | Two-flop synchroniser |
| Status hold | `ref_watchdog.lost` (`fb`) | asynchronous inputs of `lock` and of the lol pin | Asserted at any time. It is released only on the reference edge that clears the watchdog, after the flag has been seen, when both flops already load the value that they hold |

One asynchronous input of each status flop serves both the reset and the lost reference, because the synthesis front end (yosys-slang) takes no flop with both an asynchronous set and reset. lol is therefore high while the logic is in reset, and takes the STATUS bit's value on the first reference edge after it.

## Parameters

| Parameter | Default | Meaning |
|---|---|---|
| `BAND_BITS` | 6 | Band code width, up to 7 with the present BAND register |
| `COUNT_BITS` | 10 | Width of the fb counter, which holds at full scale |
| `WINDOW_CYCLES` | 256 | Counting window in reference cycles, and the count expected in lock |
| `READ_WAIT` | 16 | Cycles from the end of a window to the read of the count |
| `SETTLE_CYCLES` | 16 | Settling time of each search step |
| `CAL_LIMIT_SLOW`, `CAL_LIMIT_FAST` | 8, 12 | Counts below and above 256 at which the kept code fails calibration |
| `LOCK_WINDOWS`, `LOCK_TOLERANCE` | 4, 1 | Windows within the tolerance that declare lock |
| `LOL_TOLERANCE` | 2 | Error in counts that sets lol |
| `FALLBACK_WINDOWS` | 8 | Windows without lock before a new search |
| `DRIFT_SAMPLES`, `DRIFT_HOLD` | 16, 512 | Comparator samples before a drift step, and the hold after it |
| `PRESET_CYCLES` | 512 | Least preset before a search |
| `RING_CYCLES`, `PUMP_DELAY` | 4, 2 | Ring start before the divider release, and cycles from the release to the pump |
| `EQ_CYCLES` | 2 | Equaliser pulse after the corrector starts |
| `WATCHDOG_CYCLES` | 9 | Quiet fb cycles of the heartbeat that mean the reference is lost |

The calibration limits come from the range that vctrl covers inside the window at the band that holds the target. In the tuning table at tt, code 53 covers 4.7% above its vmid frequency (12 counts) and 7.7% below it (19.7 counts), and the limits keep about a third of each in reserve. A change of band width, an added trim code or other limits is a change of these parameters.

## Checks

The logic bench (`python3 benches/logic.py`, bench `logic`) runs the logic inside the loop model in Icarus with the tt parameters of `tests/cases/model_tt.txt`, one simulation a case, and prints `failures`, `cases`, `unknown_outputs` and `cpu_min`. The model has its own README. In every case the bench also checks that no output is unknown, that pump_en and preset are never high together, that standby holds every output but the bias off and raises no lol, and that each drift step moves the code by one, 512 cycles or more after the last, and follows 16 samples of the comparator on its side. It also checks that the watchdog never sets its lost flag once the reference has run for eight edges.

| Case | What it checks |
|---|---|
| `reset` | Counts output and register bits that are unknown before the first clock of reset, during it and after it (Icarus, four-state), and checks the reset values, lock low and lol high among them |
| `lock_n16`, `lock_n20`, `lock_n24` | Cold start: preset held 2 us or more, lock, status, m5 and m6, the code nearest the target at vmid, phase error in lock |
| `between_bands` | The target placed 70% and 30% of the way between codes 46 and 47 keeps the nearer code each time |
| `cal_fail` | A ring too slow for N = 24 ends the search at code 63 with cal_fail, and lock is never raised |
| `standby_wake` | Standby keeps the code and raises no lol; the wake releases the dividers before the pump, runs no search, relocks and settles |
| `drift_up`, `drift_down` | A slowly scaled ring gives two single drift steps each way, with lock kept |
| `at_limit_top`, `at_limit_bottom` | Locked at code 63 or 0 and pushed beyond, at_limit is set and the code stays |
| `restart_search` | restart written during the search sends the search back to its top bit and runs it whole |
| `standby_search` | Standby during the search, then a whole search on wake |
| `reference_stop` | The reference stops for 2 us in lock: lol is high and lock low during the stop, a band search starts within ten edges of the return, lock returns at the nearest code, and lol stays set until 1 is written |
| `reference_outage` | The reference stops in lock at N = 16 and -40 °C, and the ring is rescaled at every model tick so that fb runs at or below the slowest fb in lock of the parameter file's tables. lol must be set and lock clear within 100 ns of the last reference edge, and both must hold for the rest of a 2 us outage with no unknown output |
| `registers` | Rewriting the same n_sel restarts nothing; n_sel = 3 is refused whole and flagged; a new n_sel restarts |
| `override` | A written code holds against drift until override is cleared |
| `fallback` | A ring step that drift cannot follow sends the sequencer back to a search after eight windows |

The tests in `tests/test_rtl.py` lint the logic with `verilator --lint-only -Wall` and synthesise it with Yosys (`read_slang`, `synth`). Synthesis gives 202 flip-flops and no latch. `tests/faults/drift_wrong_way.patch` crosses the comparator inputs of drift tracking, and the bench must fail it.

On commit 2a29511, `signoff sim signoff/recolo.toml logic` gave 0 failures in 18 cases and no unknown output in 0.44 CPU minutes (logic simulation around the model at the tt parameters). With the drift fault on a copy of commit bff550f, `python3 benches/logic.py` gave 47 failures.
