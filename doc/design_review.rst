Design review
=============

The plan was reviewed before any design work by reviewers who saw only the
requirements and the plan, and who worked concrete cases through it by hand.
Each fault below comes with the case that shows it. The plan was fixed for each,
and no limit was eased. A second reading of the fixed plan found five more cases,
listed after the first eleven.

The last column names the test or run that covers the fault. Where that test is
not built yet it is marked *pending*, and the same item stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Standby and n_sel shared one register, so the wake write restarted
       calibration (a 6.5 us search) and discarded the kept code.
     - Blocks relock
     - Standby has its own register (STBY). Calibration restarts only on
       restart = 1 or a changed n_sel.
     - Logic bench case "standby and wake keep the code"; model row relock
       (*pending*)
   * - 2
     - A 20 ps static phase error budget made the 10 ps relock and ramp
       figures unreachable, and a model without the offset missed the
       transistors by 20% of a 100 ps step.
     - Blocks relock, ramp_settle, model_agreement
     - Static error budgeted at 5 ps. The model carries the fitted pump
       mismatch and reset width. The phase step is 200 ps.
     - Rows phase_error (loop run), relock, ramp_settle and model_agreement
       (*pending*)
   * - 3
     - The corrector's common mode was undefined. It integrates the
       source-to-sink difference until one device is in triode, giving about
       3.4% duty error.
     - Blocks duty_low, duty_high
     - A common-mode loop in dcc_pump holds (vcp + vcn)/2 near vdd/2, and
       (gs + gn)/I <= 0.5 /V is budgeted.
     - Loop run prints the common mode; corrector bench with four seeds at
       every corner (*pending*)
   * - 4
     - The corrector bench sensed and measured ahead of outbuf, so outbuf's
       skew under mismatch was neither corrected nor measured.
     - Degrades duty margin
     - dcc_pump senses at clk_p and clk_n, and the bench measures there with
       outbuf and its 20 fF loads.
     - Loop run measures duty at the pins; corrector bench (*pending*)
   * - 5
     - In standby fb stops, so the fb-domain counter's handshake never ends
       and the detector holds lock or sets lol on every standby.
     - False status
     - The lock detector, its fb counter and drift tracking are held in reset
       in standby, and the counter is cleared from the reference side.
     - Logic bench case "standby raises no lol" (*pending*)
   * - 6
     - After standby, a needed band step waited for the lock flag, so relock
       took about 4.7 us, or never ended if vctrl had to leave the window.
     - Blocks relock
     - Drift tracking is armed at the end of the wake preset from the
       comparators alone, and the sequencer falls back to a search after
       eight windows without lock.
     - Model row relock in both temperature directions; logic bench case
       (*pending*)
   * - 7
     - Characterised at one temperature, the model had df/dT = 0, so no band
       ever stepped in the ramp.
     - Ramp and relock test nothing
     - The ring is measured at -40, 25 and 125 C, the pump and window at both
       ends, and an assertion fails on a zero slope.
     - Model rows ramp_flags, ramp_settle, relock and the assertion
       (*pending*)
   * - 8
     - With C1/C2 of about 19, phase margin fell to 49.1 degrees at the edge
       of the gain and R*C spread.
     - Blocks phase_margin
     - R of about 3.0 kOhm, C1 of 33 pF and C2 of 1.2 pF, re-derived from the
       measured oscillator gain. The model evaluates every band and N at R and
       C x0.8 and x1.2.
     - Rows phase_margin, bandwidth_low, bandwidth_high (*pending*)
   * - 9
     - The whole transistor loop may take 25 to 50 minutes a corner, and ten
       transistor cycles alone cannot give lock or phase error.
     - Blocks the loop rows on a time-out
     - The cost is measured first. Past 30 minutes at any corner, CI uses a
       settling run with a fitted behavioural oscillator and dividers, and
       ten transistor cycles for count and correction sign.
     - Loop bench, which prints the measured cost and projected time. The
       measured projection at tt was over 30 minutes, so CI uses the two-run
       form and the whole run is ``make whole``
   * - 10
     - Thirty corrector cases with three to five seeds of 300 ns each came to
       470 CPU minutes or more.
     - Blocks the CI time limit
     - Each seed starts from a preset near balance and runs 100 ns, four
       fixed seeds, 120 CPU minutes in all.
     - CI time recorded at each landing (*pending*, with the corrector bench)
   * - 11
     - 128 separate ring transients per point cost 35 CPU minutes over nine
       points.
     - Degrades the CI time
     - Band codes are stepped inside one transient at each threshold.
     - Ring tuning measurement (stepped codes); CI time (*pending*, with the
       ring bench)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The cal_fail limit of 8 counts is smaller than one top band step (9
       counts in 256). A search that ends on code 60 at 5.80 GHz, with code
       61 at 6.003 GHz, reports failure although the loop would lock.
     - False calibration failure
     - After the sixth step the neighbouring code is measured too and the
       nearer is kept. The cal_fail limit is set from the frequency range
       that vctrl covers inside the window, less a margin.
     - The ring tuning table at tt (``doc/ring_tuning_tt.txt``) confirms the
       case: the band step is 2.9% (7.5 counts) at code 53, which holds
       6.0 GHz at tt, and 3.6% (9.2 counts) at the top codes, which hold it at
       ss (code 62 in the loop bench). vctrl covers 13.4% inside the window at
       code 53, so a limit set from that range can be well above one step.
       Logic bench case with a target between two bands; model rows lock_n16
       to lock_n24 over the band spread (*pending*)
   * - 13
     - The corrector bench started near balance and ran 100 ns with no
       settling rule, so a slow duty loop settling at 53% read 51.2%.
     - Hides a duty failure
     - Each case starts from presets on both sides of balance, and the two
       final duties must agree within 0.2%, or the run is extended and then
       fails.
     - Corrector bench (*pending*)
   * - 14
     - Static phase error was never simulated with mismatch. One diode device
       per mirror at 10 mV sigma gives about 12% up/down mismatch, 4.9 ps at
       one sigma over a 40 ps reset pulse.
     - Blocks relock and ramp_settle
     - The pfd and pump are characterised with the fixed seeds at each
       corner, the worst static error is carried into phase_error and the
       model, and the mirrors and reset pulse are sized for it. Four seeds at
       tt gave 5 to 17 ps with the planned mirrored sink, so the pump's sink
       is servoed to its source by an amplifier instead. With the PFD's
       holders added, the four seeds give a worst zero-charge offset of
       3.6 ps at tt, 5.7 ps at ss and 2.6 ps at ff.
     - Pfd and pump seed runs at tt, ss and ff (development benches); loop run with
       mismatch at every corner and model rows (*pending*)
   * - 15
     - dcc_eq only shorted vcp to vcn, so after a long standby both could sit
       at vdd, where the pump's source has no headroom, with nothing bringing
       them back quickly.
     - Blocks relock
     - eq also ties both nodes to a vdd/2 reference inside dcc_filter, which
       gains a vdd port, and is held through standby.
     - dcc_filter circuit. A development run from both nodes at vdd brought
       the common mode to 0.342 V and the duty within 0.2% by 39 ns; the
       transistor wake run as a bench row (*pending*)
   * - 16
     - The 32-cycle wake preset is about one R*C1 time constant, so C1 keeps
       27 to 41% of its leaked error and vctrl returns above vhi when preset
       opens.
     - Blocks relock
     - preset is held through standby, since the bias stays on, and at
       power-up for at least 2 us, and the model charges C1 through R and the
       ladder's resistance, starting relock from both leaked extremes.
     - Development preset runs at ss (bias, pump and lpf on transistors, the
       preset through kit inverters) confirmed the case and found it worse:
       from C1 at vdd or at 0 V, 128 ns of preset left C1 at 0.548 or
       0.096 V against vmid 0.299 V, and vctrl went back to 0.535 V, 136 mV
       above vhi, when preset opened, because the ladder's Thevenin resistance
       (about 3 kOhm at ss) adds to R1 and vmid itself moved 100 mV under the
       load. With preset held, C1 came within 12 mV of vmid by 1.1 us (a time
       constant near 320 ns). A development run at tt took 748 ns from 0 V to
       within 5 mV. Logic and model (*pending*)

Review of the first loop as built
---------------------------------

The first loop as built was read against the plan, and five more faults were
found. The plan was fixed for each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The tuning curves are strongly concave and flatten at the top of the
       window at ff. With Icp scaled with N the loop gain Icp·Kvco/N at the
       hold points spanned 4.71 to 1 over tt, ss and ff (6.37 with Icp at
       ×0.85 and ×1.15), which gave 3.80 to 28.07 MHz and 45.97° with the
       filter, against 5 to 25 MHz and 50°.
     - Blocks bandwidth_low, bandwidth_high, phase_margin
     - The ring's tail current is made linear in vctrl: a degenerated vctrl
       branch and a resistor-set branch are mirrored at 20 into one tail
       device that stays saturated, and the stages are 90 nm long. Icp is
       100 µA at every N. The changed plan had its own review (entries 22 to
       28).
     - Ring tables at tt 25 °C, ss 125 °C and ff -40 °C and
       ``benches/loop_gain.py``: spread 2.22 (3.00 with Icp mismatch), 6.46 to
       22.43 MHz, 54.81° (``doc/loop_gain.md``). Model rows bandwidth_low,
       bandwidth_high and phase_margin at every band, N, temperature end, R·C
       extreme and seed's Icp (model bench)
   * - 18
     - In the two-run form ``loop.locked`` came from the settling run alone,
       whose oscillator and dividers are behavioural.
     - False pass of lock_typical and lock_corners
     - locked is 1 only when the settling run locks and every fb period of
       the ten-cycle transistor run holds exactly 24 ring cycles, fb's mean
       period matches the reference within 0.5% and the correction is
       positive.
     - ``measure.count_lock`` with its tests (23 and 25 cycles in one period,
       a negative slope); loop bench at every corner
   * - 19
     - The counter's reset gave the first fb edge 16 ring cycles after
       release in every mode, and the pump's servo drove its sink gate to 0 V
       in standby, so the sink was weak for 100 to 200 ns after wake.
     - Risks relock
     - The counter resets to a state whose first fb edge comes exactly N ring
       cycles after release. The servo's state is held while en is low, and
       the source cells are opened at their supply with ibn kept biased, so
       the first up pulse after wake is within 0.06% at every corner.
     - ``benches/blocks.py`` divider run in every mode and pump run through en
       at each corner (block runs of the loop and model benches); model row
       relock from both window ends
   * - 20
     - The least band overlap at ss 125 °C was 4.1% at the nominal window,
       and comparator offset narrows the window by about 20 mV at one sigma.
     - Risks band_overlap
     - The ring bench measures the window's trip points under the four fixed
       seeds and uses the narrowest window. The linear-tail ring gives 5.41%
       at ss at the nominal window.
     - Ring bench rows range_low, range_high and band_overlap at every corner
       and at -40, 25 and 125 °C
   * - 21
     - dcc_eq held through standby ran the corrector's 2 kΩ divider, about
       0.3 mA, and the bias's ibd sink added 20 µA.
     - False standby
     - A 2 MΩ divider holds vcp and vcn through standby, the strong divider
       acts only in the wake pulse with en high, and ibd is switched off in
       the corrector pump's diode.
     - Corrector bench ``standby_ua`` (0.35 µA for the corrector's own share
       at tt); loop bench ``standby_power_mw``

Review of the changed ring
--------------------------

The changed plan for entry 17 (``doc/loop_gain.md`` with the candidate ring)
was read, before it was built on, by a reviewer who had no part in it and who
worked cases through it with small calculations and no simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - ss 125 °C, N = 16: with Icp scaled with N, a band holding 4.0 GHz near
       0.59 vdd has Kvco/f near 0.27 /V, which gives 2.76 MHz and 48.4° with
       the filter proposed for the candidate. Against ff at 6.0 GHz the
       spread was 5.1 to 1.
     - Blocks bandwidth_low, phase_margin
     - Icp is 100 µA at every N, because the linear tail's Kvco/f hardly
       depends on the code.
     - Ring tables at three corners with ``benches/loop_gain.py``; model rows
   * - 23
     - Kvco/f of the candidate still fell from its peak near 0.35 vdd to vhi
       at every sampled code, far from the stages' speed limit, so the tail
       was leaving saturation.
     - Drives entry 22
     - Operating points showed 60 mV across the vctrl device at vhi at ss.
       The PMOS mirror is slvt with 32 fins and the tail devices are wider.
     - Operating points in the tuning deck at ss; ring tables
   * - 24
     - The candidate's least overlap at ss 125 °C was 3.15% at the nominal
       window, about 2.5% once the narrowest seed's window is taken.
     - Blocks band_overlap
     - The fixed branch's resistor is 10 kΩ, which gives each band a wider
       tuning range: 5.41% at ss at the nominal window.
     - Ring bench band_overlap with four seeds
   * - 25
     - A larger C1 stretched the settling after a top-band step to 898 ns
       with R and C at ×1.2, against the ramp row's 1 µs.
     - Risks ramp_settle
     - The filter derivation holds the settling under 1 µs, and the present
       filter is kept (604 ns at worst over the tables).
     - ``benches/loop_gain.py`` settling figure; model row ramp_settle
   * - 26
     - The candidate's ss table stopped exactly at a band-code change, where
       the band search also switches codes in the live ring.
     - Risks range_high, band_overlap and lock at ss
     - Found to be the tuning deck's ideal sources on gates, not the ring.
       vctrl and vcon are now driven through a resistance onto a capacitor.
     - Full ss tables of three rings through every band change; ring bench
   * - 27
     - The candidate, its runs and several figures lay in an ignored build
       folder, and the tail's power was a hand figure.
     - Process
     - The tables are committed with their commands, and the loop bench
       gives the supply power.
     - ``doc/loop_gain.md``; loop bench ``power_mw``
   * - 28
     - The 90 nm stages may raise flicker by about 1.6 times, and the tail
       mirror multiplies its diode's noise by 20.
     - Risks jitter
     - None yet.
     - Model row jitter from ``model/noise_budget.py`` (*pending*, not rerun
       on the new ring)

Review of the signed-off design
-------------------------------

The design as signed off at every corner was read by a reviewer who worked cases
through its netlists, benches, logic, model and noise budget by reading, with the
committed tables. Its entries are listed here as each is fixed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The model bench started every model run without a temperature, and
       the testbench then took 25 °C at every corner. At ss (125 °C) relock
       therefore moved from 25 to 50 °C and from 25 to 0 °C, and neither the
       cold starts nor relock met the bands that hold 6.0 GHz at 125 °C,
       codes 58 and 59, which have the largest band step (5.73%) and the
       least Kvco/f (0.516 /V) in the ss ring tables of "Loop gain over the
       measured tuning curves" (Spread, bandwidth and margin, schematic). The
       same held at ff (−40 °C).
     - False pass of lock_n16, lock_n20, lock_n24 and relock at ss and ff
     - Every model run starts at the corner's temperature, the header's
       ``.temp``, checked against ``SIGNOFF_TEMP`` and the limits, and
       neither ``model_tb`` nor ``model/run.py`` assumes one. Relock moves
       25 °C inward from the corner's end of −40 to 125 °C: tt 25 to 50 °C
       and 25 to 0 °C, ss 100 to 125 °C and 125 to 100 °C, ff −40 to −15 °C
       and −15 to −40 °C, each from both ends of the window. The ramp keeps
       its own ends, and the model stops at a temperature outside its ring
       table.
     - Model rows lock_n16 to lock_n24 and relock, whose logs name the
       temperature of each cold start and both temperatures of each relock
       case. Tests of the relock plan at each corner, of a corner that the
       limits do not hold, and of a missing, disagreeing or uncovered
       temperature. ``signoff sim signoff/recolo.toml model --corner ss``
       and the same with ``--corner ff``, on commit 271cc1b (model fitted to
       schematic runs): at ss the cold starts lock on codes 48, 54 and 58 at
       125 °C, and relock takes 696, 484, 720 and 704 ns (high end warming
       and cooling, low end warming and cooling), 720 ns at worst against
       736 ns at 25 °C in the CI run of commit 4c67bd6, stepping from code
       58 to 59 at the high end when warming. At ff the cold starts lock on
       codes 10, 26 and 37 at −40 °C, and relock takes 304, 220, 296 and
       344 ns, against 356 ns. The ramp rows are as before: no flag, and
       604 ns at ss and 176 ns at ff
   * - 30
     - Every flop of the logic but the fb counter was clocked by ref_buf.
       When the reference stopped in lock, lock stayed 1 and lol could not
       be set until the reference returned, while the PFD held dn on and
       vctrl fell to 0 V in about 120 ns, where the ring runs more than 10%
       slow (code 51 at 25 °C gives 5.34 GHz at 0.175 V in
       ``tests/cases/model_tt.txt``). The logic bench checked lol only after
       the reference was back, and case ``reference_stop`` on commit a487420
       then relocked at the old code without a search.
     - False status
     - A watchdog clocked by fb, armed while lock is asserted, counts fb
       cycles since a heartbeat of the reference side last moved. After
       nine quiet cycles its flag clears lock and sets the lol pin through
       their asynchronous inputs. 16 reference periods hold 9.8 cycles at the
       slowest fb after a stop in lock (153 MHz, the ring at 0.613 of its
       locked frequency with vctrl at 0 V in the tt parameters). The flag is
       synchronised back when the reference returns, sets the lol bit and
       starts a whole band search.
     - Logic bench case ``reference_outage``: fb held at or below the
       slowest fb, lol set and lock clear within 100 ns of the last
       reference edge, checked during the outage (80.7 ns in
       ``signoff sim signoff/recolo.toml logic`` on commit 2a29511, model at
       the tt parameters). Case ``reference_stop`` checks the search after
       the return, and every case checks that the watchdog stays quiet with
       the reference running. Flow rows flow_setup and flow_hold with the
       watchdog's crossings constrained
   * - 31
     - The noise budget took each device's white density at 6.0 GHz, the
       carrier, for every term of the ring's impulse sensitivity. The ×20 tail
       mirror (Npd, Npo, Nnd, Rvi and Rfx) reaches the tail node through
       Ntail's gate, a pole in the low GHz, and acts on the ring mainly
       through the sensitivity's mean term, which converts noise near DC. At
       the held tail node these devices have 2.74 to 2.97 times more white
       power at 1 MHz than at 6.0 GHz at every bias point (tt), so the budget
       read the mirror low.
     - Risks a false pass of jitter
     - Each harmonic of the sensitivity takes each device's density near that
       harmonic: the mean term the density in the band, where flicker also
       enters, and harmonic k the white density at k × 6.0 GHz, up to the
       sixth, the highest that the twelve bias points resolve. The ring's
       .noise sweep holds three points a decade from 10 kHz to 100 MHz and
       the six harmonics. The budget prints the tail mirror's and the stages'
       shares of the ring's jitter. The estimate at tt then left about 2%
       of the 4 ps row, so the mirror's ratio was later lowered from 20 to 5
       (next section).
     - Tests of ``model/noise_budget.py``: a source behind a 1 GHz pole
       against the weighted sum worked by hand, and a white source against
       the carrier formula. Model row jitter at every corner (model bench).
       ``RECOLO_CORNER=tt python3 model/noise_budget.py --no-plot`` on commit
       5825ce6 (schematic, an estimate) gives 3.91 ps against 2.49 ps on
       commit 8cfb41f, with the free-running ring at −73.2 dBc/Hz at 1 MHz
       against −76.5, and the tail mirror 97.5% of the ring's jitter power.
       At ss and ff it gives 3.39 and 3.58 ps against 2.10 and 2.46 ps, the
       mirror 91.8% and 98.5%
   * - 32
     - The least bandwidth (5.91 MHz) and margin (52.9°) came from ss
       125 °C, N = 20, Kvco 1.93 GHz/V, a hold point just under vhi, but the
       model bench swept the pump at 0.45 vdd alone, and R·Icp falls 12 to
       15% at vhi at ss. With 13% less Icp the linear loop gives 5.20 MHz and
       50.8°, and with the hold point 14 mV higher under one comparator's
       offset, 4.87 MHz and 49.8°.
     - Risks a false pass of bandwidth_low and phase_margin at ss
     - The model bench sweeps the pump, nominal and under each seed, at both
       ends of the widest of the four seeded windows and at 0.45 vdd, at
       both temperature ends. Each hold point takes Icp and the seed ratios
       interpolated at its own vctrl, and the spread runs over the widest
       window, so the ring table's lowest point moved from 0.27 to 0.24 vdd
       to span it. No row failed, so the pump was not changed.
     - Model rows bandwidth_low, bandwidth_high and phase_margin at every
       corner, and the printed ``icp_fall_vhi_pct``. Tests of the
       interpolation and of the widest window in both orders, with missing
       and out-of-range inputs failing. ``signoff sim signoff/recolo.toml
       model --corner X`` on commit 7359a2a (model fitted to schematic runs):
       R·Icp falls 9.8, 10.6 and 8.9% at the top of the widest window
       against 0.45 vdd at 125 °C at tt, ss and ff (3.9, 4.0 and 6.6% at
       −40 °C), and the rows give 5.75 to 24.63 MHz and 52.45° at tt, 5.44
       to 23.19 MHz and 51.57° at ss (125 °C, N = 20, Icp down to
       77.6 µA) and 5.87 to 24.08 MHz and 52.77° at ff
   * - 33
     - In standby the pump's sink gate floated on Csink behind off switches.
       A 25 °C change at 20 °C/ms takes 1.25 ms, and a PHY may stay in
       standby far longer. At 125 °C about 2 pA moves the gate 1 mV in
       1.25 ms, each mV is 1.5 to 2% of the sink, and the model spent 10 µs
       in standby with no servo state. ``blocks.py leakwake`` (commit
       52ebc82) run on the pump before the change at ss 125 °C, started with
       the gate at 0 V, left the gate 79 mV short of its 270.9 mV level
       200 ns after wake.
     - Risks relock and its static error
     - While en is low a copy of the source and sink at 1/8 of the source's
       fins runs as a diode on the sink gate, and it is cut when en rises
       (10.7 µA at ss 125 °C). The model's sink carries the measured wake
       error (``servo_error``) until ``servo_settle`` after each pump enable.
       A sequencer that waits for the servo was not taken, because fb stays
       high while the dividers are held in reset, so the PFD holds up set and
       the pump cannot settle before the release.
     - The model bench's ``leaked_wake`` run at 125 °C at every corner, from
       the gate at 0 V and at vdd, and model row relock.
       ``signoff sim signoff/recolo.toml model --corner ss`` on commit
       fd81d3a (model fitted to schematic runs): the worst wake leaves the
       sink 1.16% off for 34.5 ns, and relock takes 716 ns. The wake run is
       nominal; under seed 1 at ss the copy holds the gate 14.5 mV low, the
       sink 13.3% weak for 78.9 ns, and the ss model with those values still
       relocks in 716 ns (signoff/pending, servo_wake_mismatch)

Review of the quieter ring tail
-------------------------------

The ring tail at a mirror ratio of 5 (``doc/loop_gain.md``, Ring tail) was read
against the requirements and the plan by a reviewer who had no part in it, with
no simulation. The mirror itself held up: every reference device runs at its old
current density, so the tail current, its slope against vctrl and the settled
tuning points are kept, the ring rows are met, about 1.26 mW is drawn at tt and
no pole enters the tuning path. The three faults found lie in the benches that
measure the ring and in one claim of the page.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - ss, band 58: ``ring_tuning.py`` reads the first point of each
       transient 1.4 ns after en, before the ratio-5 tail has settled, and
       that point reads 1.70% low (0.93% at ratio 20). ``vctrl_for`` then
       gives 6.43 GHz/V where the settled ring has 3.10 GHz/V. The loop
       bench fits its oscillator, its model and its retrim with that gain,
       so its linear loop runs at 16.9 MHz against 7.4 MHz, and the two
       responses to the 200 ps step differ by 39% of the step. The bench
       passes only because both sides share the wrong gain, while the model
       bench fits about 3.0 GHz/V from its own table.
     - Blocks model_agreement's meaning
     - Every measurement that reads the ring after its enable or a band step
       reads it after the tail has settled, with a check that fails an
       unsettled read.
     - Test ``test_schedule_reads_after_the_tail_has_settled`` of
       ``benches/ring_tuning.py``. ``signoff sim signoff/recolo.toml loop
       --corner ss`` on commit 041bd32 (schematic) found band 58 at
       300.75 mV and 3.10 GHz/V, where the model bench's noise budget on
       commit e052537 found 3.03 GHz/V at 298.9 mV. fb's mean period in the
       ten-cycle run was 364 ppm short, with no second run, and the model
       agreed within 2.62% of the step. The whole transistor loop at each
       corner against the model is in the README (``make whole``)
   * - 36
     - ss, band 58, 300.75 mV: the noise budget's kick run stopped with
       "timestep too small" at vcon's source, because vctrl and vcon come
       from ideal sources straight onto gates. The model bench runs the same
       deck at its own ss hold point, 2 mV away, where a stop leaves the
       jitter row without a figure.
     - Major
     - vctrl and vcon reach the kicked ring through a resistor and capacitor,
       as in the tuning deck.
     - Model row jitter at ss. ``signoff sim signoff/recolo.toml model
       --corner ss`` on commit e052537 ran the budget at band 58 and
       298.9 mV to its end (2.42 ps, an estimate from simulated
       sensitivities and device noise). The failing case itself,
       ``RECOLO_CORNER=ss python3 benches/ring_tail.py budget --code=58
       --vctrl=0.30075 --gain=3.10127e9`` on commit 9d1d6a1, ran to its end
       and gave 2.39 ps (an estimate)
   * - 37
     - The budget's tail-mirror group holds Ntail, whose noise the change
       keeps, so the page's statement of what the stages carry (11 to 30%)
       matches no table; the remainders are 8.8, 23.1 and 5.5% and are the
       stages and controls alone.
     - Minor
     - The page gives the reference (the mirror less Ntail) apart from Ntail
       at each corner, from the budget's device shares.
     - Test ``test_tail_device_apart_from_the_reference`` of
       ``model/noise_budget.py``: the four groups sum to 100% in either
       order of size. The model bench prints
       ``noise_ring_tail_reference_share_pct`` and
       ``noise_ring_tail_device_share_pct``. At ss on commit e052537 the
       reference gave 68.6%, Ntail 8.3%, the stages 22.0% and the en and
       band-bit drivers 1.1% of the ring's jitter power

Review of the design with the quieter ring
------------------------------------------

The design as landed after the jitter and true-at-corner work (ring tail at a
mirror ratio of 5, the pump's standby copy, the reference watchdog, the
complete jitter estimate, the model at its corner's temperature, Icp at each
hold point) was read, with no simulation, by a reviewer who checked the
project's own records. One fault was found. The watchdog, the standby copy, the
ratio-5 mirror and the jitter weighting held up.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - The model took the pump's static offset from the mid-window sweep
       only (-3.46 ps at ss, seed 2) and applied it at every vctrl, while
       the bench's own vlo sweep gave seed 2 at ss 125 C -7.8 ps with
       0.15 fF of wire load and -9.97 ps with 0.30 fF, near the end of the
       servo's range. The loop holds near vlo after a wake from the low end
       and through a cooling ramp before each band step, where relock and
       ramp_settle hold the phase error under 10 ps, so the model judged
       those rows with a static error the loop does not have.
     - Major
     - The pump keeps its sink out of deep triode and its servo in range
       down to the widest seeded low trip: the servo amplifier's pair and
       mirror are eight instances each, so their offsets average, the sink
       has 48 fins and its switch 64, and the standby copy follows at 1/8
       with its resistor trimmed (commit 80ac6c8). The model takes the worst
       seed's offset and that run's reset pulse at vlo, mid-window and vhi
       and interpolates both at the running vctrl, held flat outside the
       points (commit 56da317), and the model bench prints each point.
     - Tests ``test_pump_fit_*``, ``test_model_rest_follows_the_offset_at_vctrl``
       and ``test_model_rest_near_vlo_swapped_or_flipped`` of
       ``tests/test_model_fit.py``, ``test_three_point_known_answers`` and
       ``test_lock_rests_at_the_offset_of_its_vctrl`` of
       ``tests/test_model.py`` with ``tests/sv/three_point_tb.sv``: an
       offset of -9 ps at vlo and -3.5 ps at mid-window rests at -9.0 ps
       at vlo, and a swapped point or sign fails. The model bench's ``pfd_offset_vlo_ps``,
       ``pfd_offset_mid_ps`` and ``pfd_offset_vhi_ps`` at tt, ss and ff in
       CI. ``signoff sim signoff/recolo.toml model --corner ss --at
       cwire=1.5e-16`` and ``--at cwire=3e-16`` on commit 445cca0 (model
       fitted to schematic runs): worst seed -3.29, -3.18 and -3.18 ps at
       vlo, mid-window and vhi with 0.15 fF and -4.17, -3.89 and -3.86 ps
       with 0.30 fF; relock 712 and 724 ns, ramp_settle 600 and 612 ns,
       both met. A pump sweep of every corner, end and load at the three
       points (``blocks.pump_modes`` at the widest seeded window, outside
       CI) gave at most 4.17 ps (ss, 0.30 fF, vlo, 125 C)


Review of the plan to carry the corrector to IHP SG13G2
-------------------------------------------------------

The plan to carry the duty corrector to IHP SG13G2 at 1.2 V, its limits and the
ASAP7 corrector as built were read by one reviewer, with short single-thread
ngspice checks on the kit and no corrector simulated. Five faults were found,
and the plan and its limits were fixed for each before the port was built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 39
     - The input driver shifts the input duty and the bench never measured
       it: a 30 ps source through two sg13g2_inv_1 into a 4 um gate gives
       36.7% for 35% at ss and 1.5 GHz.
     - Major
     - The bench measures the duty at the corrector's input pin and sets
       the source in short first runs until the pin is within ±0.2% of the
       row's duty, at every point and on both kits, and prints
       ``input_duty_pct`` and the worst seed's ``input_duty_worst_pct``.
     - ``trim_source`` tests of ``tests/test_corrector.py``; every duty
       point of ``signoff/dcc_sg13g2.toml`` in CI prints its pin duty.
   * - 40
     - Mismatch was drawn at tt alone, where the design is strongest.
     - Major
     - The duty rows hold under four fixed seeds at every corner, both
       frequencies and every input duty.
     - duty_low, duty_high, duty_wide_low and duty_wide_high of
       ``signoff/dcc_sg13g2.toml`` at tt, ss and ff in CI.
   * - 41
     - The corners cancel rhigh's spread (2300 ppm/K), so wake, loop gain
       and standby never reached their ends, and the hot leakage was hidden.
     - Major
     - rppd sets every current and time constant (the unit current, the
       filter's zero, the wake divider); rhigh is used only in the hold
       divider. Standby is judged at −40 and 125 °C, and the bench is run
       once at the crossings the corners leave out.
     - The standby row at both temperatures in CI, and
       ``make crossings_sg13g2`` (``doc/crossings_sg13g2.md``).
   * - 42
     - The kit's mismatch follows the order of the instances, so an extracted
       netlist is a different sample and the schematic-to-extraction move is
       noise.
     - Major
     - The kit's mismatch is off. ``sim.area_mismatch`` draws each
       transistor's threshold and current-factor offset from the seed and
       the device's subcircuit, model, gate, body, source and drain (either
       order) and size, with the kit's area coefficients, through a copy of
       the kit's device subcircuit that takes both offsets.
     - ``tests/test_area_mismatch.py``: reordered, renamed and
       source-drain-swapped devices keep their offsets; every SG13G2 leaf
       reversed and renamed draws the same offsets under four seeds; the
       amplifier's offset and the pump's balance under seed 2 agree within
       1 nV; the sigmas follow 3.9 and 2.2 mV·um and 0.5 and 0.33 %·um.
       Magic writes a device of several fingers as one device a finger,
       so those devices draw new offsets on the extracted netlist (the same
       sigma over the whole width); a device drawn as one keeps its offsets
       where the extraction names its nets as the schematic does.
   * - 43
     - The corrector's own top was never drawn or checked, so the wires
       between the leaves carried only the 0.5 fF estimate.
     - Major
     - The leaves are drawn with their joining ports on their edges, and
       dcc_top is drawn by a short script whose strap lengths set the top's
       net loads.
     - Every leaf is drawn (``layout/sg13g2/``) and passes drc, lvs and
       pex in ``signoff/dcc_sg13g2.toml``; the duty rows run on the
       extracted leaves in CI. ``layout/sg13g2/dcc_top.py`` places the leaf
       GDS, draws the straps (vcon between vss lines, the clocks at the far
       end) and writes ``spice/sg13g2/dcc_top_straps.sp``, which the deck
       includes and signoff's rebuilt check holds equal to a fresh build;
       the datasheet gives the strap table and the top's area. The top's own
       DRC and LVS (``make top_check``) are run outside CI, because signoff
       lists the leaves alone.
