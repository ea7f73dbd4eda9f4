Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had no part in it and worked from the
requirements and the plan alone. They worked concrete cases by hand, and every finding below was fixed in the
plan before the first schematic. A second reading of the plan added the cases R1 to R4. The first circuit (a ring
starved by NMOS feet) was then read as netlists and waveforms and rerun at points its benches never visit, which
gave CR1 to CR11. The plan was revised to a current-fed ring, and that revision was reviewed in turn (RR1 to RR5).
The last column names the run that covers each case; where that run does not exist yet it says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A strong-inversion beta multiplier makes the ring current go as 1/R², so the fixed-code frequency spreads
       about 1.6:1 between the slow and fast resistor corners and codes 2 and 61 no longer bracket the bands.
     - blocking
     - Weak-inversion PTAT branch plus a CTAT branch, both over rppd, so the current depends on R once. DAC base
       of 76 units, estimated wire loads in every leaf.
     - The tuning rows over 20 mismatch samples at ss_hot and ff_cold, and ``make spread`` (table in the
       README). The extracted-core runs come with the layout.
   * - DR2
     - At 133.3 MHz a fourth window is open when the 7.2 us slot ends. With div_en falling the counter is never
       cleared, done never returns, and the next slot steps the wrong way. A stopped ring hangs the loop.
     - major
     - On cal_en falling the gate closes, div_en stays high until the handshake ends, and the partial count is
       discarded. The counter is cleared on every synchronised window start. A missing done reads as count 0
       after 16 reference cycles. Div-domain flops reset asynchronously.
     - The Icarus bench ``sim/kedlo_cal_tb.sv``: two successive slots, cal_en falling at cycles 1, 128 and 255
       and in the handshake, a stopped ring, saturation at 0 and 63.
   * - DR3
     - A gate-delay pulse does not track the calibrated LO period. It gives 1.5% lock range at ff_cold and 18%
       of the period at ss_hot.
     - major
     - The pulse width comes from a replica starved stage on the DAC current with its own band load. The plan's
       T_LO/8 did not hold 2% at the slow corners; the replica runs on 5 foot units for about 0.27 T_LO
       (Design notes, "Lock range at the slow corners, foot-starved ring").
     - lock_range_2pct at the four band-edge points and every corner.
   * - DR4
     - An NMOS injection switch near mid-rail has almost no overdrive at ss_cold.
     - major
     - Transmission-gate switch with complementary pulses, and dummy gates on the other stages.
     - lock_range_2pct at ss_cold.
   * - DR5
     - The symmetric ring has a p = n operating point that a noiseless transient keeps, and a failed measure
       silently keeps an old value.
     - major
     - Every deck sets .ic on stage 0 without uic. Every measurement needs full-swing crossings ahead of its
       window. The ringstart bench starts the ring from a 0.1 us ramp with only a seeded noise current.
     - The measurement tests with flat, small-signal and late-starting waveforms, and the ring_start row.
   * - DR6
     - The lock bench used the nearest code, so it never saw the 1.56% residue that calibration may leave.
     - major
     - The lock-range rows move the reference 2% from a third of the chosen code's free-running frequency,
       at the four band-edge points.
     - lock_range_2pct (and lock_range_3pct, stretch).
   * - DR7
     - I and Q share rf_in at 50% duty, so their hold capacitors share charge every quarter cycle.
     - major
     - The mixer is sized with both paths on rf_in from 50 ohm, switch resistance at least twice the source,
       and a hold RC above the LO period and below 8 ns.
     - conversion_gain at every corner, I and Q each.
   * - DR8
     - The CPU estimate was low by about half.
     - major
     - Long decks start from a settled bias, the model takes its lock range from one locked run per band, and
       faults aim at short benches.
     - CI wall time in the README.
   * - DR9
     - Injecting on the I stage holds both I switches on together for part of each period.
     - minor
     - Inject on stage 3, take I from stage 0 and Q from stage 2. 1.4 degrees of the I/Q budget goes to the
       calibration residue.
     - lo_iq_phase_error at every corner. The lockrange bench prints the I/Q error at ±2%.
   * - DR10
     - A band switch in series with a ring node cannot pass the top of the swing at ss_cold.
     - minor
     - The switch grounds the MIM's bottom plate.
     - The low-band tuning rows.
   * - DR11
     - About 30 flops clocked at 300 MHz while locked draw power that no transistor row sees.
     - minor
     - The reference-domain clock is gated once the logic is idle and locked.
     - The Icarus bench checks the gate is closed when idle. The flow's power report comes with the flow.
   * - DR12
     - At ss with the extracted ring, code 63 may sit just below 900 MHz, leaving no start code above the
       dead band at 300 MHz.
     - minor
     - The main-function bench runs mid high band, at 283.33 MHz.
     - main_function_typical and main_function.
   * - DR13
     - At 0.11%/K of fixed-code drift a compressed temperature ramp uses up the lock margin in 3.9 K.
     - minor
     - The model's ramp states its drift per slot, and the fixed-code temperature coefficient is measured.
     - temperature_ramp_lock (stretch), which comes with the model. Not built yet.
   * - R1
     - With the wire crossing the ring is one loop of eight inverters with a DC state (stages 0 and 2 high,
       1 and 3 low). Unstarved keepers could hold it at code 63, where no gated bench looks.
     - major
     - Keepers are half the driver width and starved from the same foot as the drivers, so their ratio is
       the same at every code. The start-up rows run at codes 0 and 63 in both bands at every corner.
     - ring_start (0.1 us supply ramp, noise kick only) and ring_latch_escape (from the latched state with
       the supply up).
   * - R2
     - Gating the reference clock with cal_en alone freezes the logic when a slot ends inside a window, and a
       reset with cal_en low never loads code_preset.
     - major
     - The clock runs while cal_en is high, during and after reset until code_preset is loaded, and after
       cal_en falls until the handshake has ended and inj_en and div_en are back at their locked values.
     - The Icarus bench (cut windows, reset with cal_en low).
   * - R3
     - The main-function bench started below the dead band, and the residue of one step is inside the lock
       range, so the row passed with the counter path broken.
     - major
     - The top bench starts one step above the dead band. Own rows require the code to fall by exactly one
       and the count to agree with the free-running frequency measured in the same run within one count.
     - top_code_step and top_count_agreement at tt.
   * - R4
     - The I/Q row used the nearest code, with almost no residue, so up to 1.4 degrees of residue error was
       never seen.
     - major
     - Measure the I/Q error with the reference 1.6% above and below a third of the free-running frequency.
     - The iq_residue row: the I/Q error of the lockrange runs at ±2%, which bounds the 1.6% residue, at the
       four points and every corner.
   * - CR1
     - Over the specification's whole range (28 crossed points on nominal devices) low-band code 2 ran from 296
       to 471 MHz and 12 points failed to bracket a band. The foot-starved ring's frequency goes as I/(C·V_dd),
       so a low supply speeds it up, and the locked corners pair slow process with low supply.
     - blocking
     - Current-fed ring, so the supply drops out of the frequency. Bias ratio chosen for a flat fixed-code
       frequency over temperature. Crossed corners run by a make target with their results recorded.
     - The four bracketing rows (20 samples at ss_hot and ff_cold) and ``make crossed``. The current-fed core is
       not in this release, so the fix is not covered yet. ``make crossed`` on the foot-starved core at commit
       1656cff fails to bracket a band at 10 of the 28 points (README, crossed corners).
   * - CR2
     - The unstarved pull-up compressed f(61)/f(2) to 1.39 against a current ratio of 1.76, leaving code 61 on
       the limit after a -5% extraction shift.
     - blocking
     - Both edges starved by the current-fed ring, and a DAC base of 60 to 64 units (see RR3).
     - The bracketing rows and dac_step, once the current-fed core is in.
   * - CR3
     - One NMOS mirror diode set the ring current for eight feet, with σ = 3.9% over mismatch, so low-band code 2
       spread 353 to 440 MHz at ff_cold.
     - blocking
     - No mirror: the DAC feeds the ring's supply node. Long bias mirrors for a reference σ of 1.2% or less.
     - low_band_code2 and the other bracketing rows over 20 samples, once the current-fed core is in.
   * - CR4
     - The mid-rail injection gate had about half the gate drive of the unstarved pull-up at ss_cold, so +2%
       failed at points 1, 2 and 4.
     - blocking
     - Rail-referenced NMOS injection devices on stage 3, with identical dummies on stages 0 to 2.
     - lock_range_2pct and lock_range_3pct at every corner. The first cut of the current-fed ring did not hold
       +2% at ss_cold yet, and it is not in this release.
   * - CR5
     - The ring nodes carried 2 fF of estimated wire where a drawn ring carries 5 to 8 fF.
     - major
     - Wire estimates from a floorplan sketch of the core, about 6 fF a node.
     - The extraction-shift table of the drawn core. Not built yet: nothing is drawn.
   * - CR6
     - A secant step that landed on its partner's code divided 0 by 0 and voided the lock run.
     - major
     - The code search guards repeated codes, flat or falling f(code) and the ends of the code range, and fails
       with a plain message when no code brackets the target.
     - The lock, lockrange and top benches, tests/test_code_search.py (the decks' own search on made-up
       curves), and the crossed-corner lock runs.
   * - CR7
     - The Icarus bench passed 10 of 24 wrong versions of kedlo_cal.
     - major
     - A check for each behaviour that can fail, taken after the synchroniser's delay.
     - Not built yet: the logic bench is rebuilt with the model.
   * - CR8
     - Figures computed in ngspice control code had no test, and the measurement tests passed 10 of 27 wrong
       versions of the measurement code.
     - minor
     - Known-answer tests for every judged figure, I and Q with different tones, start-time tolerances under a
       period. dacstep judges the magnitude of each step.
     - dacstep's magnitude is in the deck. The rest is not built yet and comes with the model.
   * - CR9
     - ringstart reported the first rise (20.8 ns) where the ring oscillated only from about 310 ns.
     - minor
     - Report the first of three full-swing cycles near the free-running period.
     - ring_start (ringstart now requires three steady full-swing cycles).
   * - CR10
     - The full run was about 610 CPU minutes and 98 minutes of CI, and an extracted core would pass 120.
     - major
     - Fewer devices (merged DAC bits where the kit's mismatch scales with area), the ringlatch window from the
       end of the ramp plus 20 ns, shorter free-running phases.
     - CI wall time and CPU minutes in the README, CPU of each bench in the design notes.
   * - CR11
     - The leaf schematics were written by Python scripts, and a test failed CI when a sheet was edited.
     - minor
     - The .sch files are the source, kept by hand, with the reason for each size beside its device. The
       scripts and their test are gone.
     - Reading the sheets.
   * - RR1
     - At ss_hot code 61 needs 277 uA where vring is about 0.92 V, so an ordinary DAC unit sags into triode
       and the code-61 rows fail.
     - blocking
     - Weak-inversion units and switches that drop at most 10 mV.
     - A dac_supply_shift row (code-63 current at 1.08 V against 1.32 V) at every corner, and the code-61 rows.
       Both come with the current-fed DAC, which is not in this release. On its second cut the dachead bench
       read 1.42% at ss_hot and 4.98% at ss_cold. The third cut (branch current-fed, commit 6fa2d2f), with a
       wider ring and deeper weak-inversion units, reads 0.14 to 0.67% at the four corners on nominal devices.
   * - RR2
     - A replica on vring that stops with inj_en moves the free-running frequency by about 6% between
       calibration and lock. A pull-up injecting from vdd pushes charge back into vring.
     - major
     - The reference buffer and the replica toggle in both modes, and inj_en gates only the injection devices.
       Injection is an NMOS to vss.
     - An injection_mode row (at most 0.3% shift) and main_function. The row comes with the current-fed pulse
       generator, which is not in this release. On the second cut the PMOS from vdd lifted vring and set a
       constant I/Q offset of -3 to -4 degrees. The third cut replaces it with an NMOS follower from vdd, and
       the injmode bench reads 0.001% at tt and 0.0037% at ss_cold (design notes).
   * - RR3
     - A DAC base of 56 gives a 1.46% step at code 0, and a base of 68 too small a current ratio.
     - major
     - Base of 60 to 64 units, chosen from the measured f(I).
     - dac_step and the four bracketing rows, once the current-fed DAC is in.
   * - RR4
     - The plan's runs added to 710 to 860 CPU minutes, over the 120-minute CI limit before any extraction.
     - major
     - The I/Q error with the residue is read from the lockrange runs at ±2%; I/Q over mismatch and the crossed
       corners are make targets; merged DAC bits where the kit's mismatch scales with area.
     - CI wall time and CPU minutes in the README.
   * - RR5
     - The power budget left out the DAC current that is dumped at every code.
     - minor
     - Budget recounted at about 0.78 mW.
     - The power row. On the current-fed core's third cut the whole IP read 1.094 mW at tt, point 4, so the
       budget is exceeded there (design notes).
   * - TR1
     - The I/Q error at ±2% was read while the lock was still pulling in: on the foot-starved core a 0.03%
       lower free-running reading moved the +2% I/Q error at ff_cold, point 1, from 2.86 to 0.06 degrees.
     - major
     - The lock decks print the frequency error and the I/Q error over each half of the 102-cycle window
       (17 reference periods each). A run whose halves differ by more than 0.2 degrees needs a longer
       pull-in, not another code.
     - The project rows lock_settled and lockrange_settled on every lock and lockrange run, which judge the
       foot-starved core in this release. ``make iq-sweep`` (offsets -2 to +2% at ss_cold point 4 and ff_cold
       point 1) exists but has not been run in full, so the README has no table yet.
   * - TR2
     - The replica draws from vring in proportion to the reference rate, so a free-running figure taken with
       the reference stopped read about 2.9% fast at code 48, tt.
     - major
     - Every free-running figure is taken with the reference running at the rate it is judged against and
       injection off (tuning, dacstep's gain, tempco, spread, crossed, the lock decks' search and the
       lockrange offset). injmode runs on the whole IP with the reference running.
     - The bracketing rows, injection_mode and main_function at the four corners, with the decks of the
       current-fed core at commit 4776e95. They are not in this release, whose core has no replica on vring.
   * - TR3
     - The lock decks read a search phase 10 ns after a code change, while the DAC took 19 to 33 ns to settle
       from a multi-code step, so one search picked a code about 3.7% off. The bias had been made faster,
       and hungrier, to suit that bench.
     - major
     - Decks read a code only after the DAC has settled from the start and from each code change. The
       bias's fast path is sized for one-LSB steps and start-up only.
     - At commit 4776e95: tests/test_code_search.py (the search on a slowly settling reading) and the
       per-cycle settling figures at the four corners (design notes). Not in this release, whose decks
       read the foot-starved core. The bias current fell from 116 to 84 uA at tt (before the last centring).
   * - TR4
     - The third cut drew 1.094 mW at tt, point 4, in blocks whose current does not follow the code.
     - major
     - The three idle taps become MIM loads with no supply current, the mixer switches and their LO buffers
       shrink while the conversion gain stays at -4 dB or better, and the bias follows TR3.
     - The power row. At commit 4776e95 the whole IP reads 1.052 mW at tt, so the row is not met on the
       current-fed core yet. A split supply of the ring's loads is in the design notes; the README has no
       full table by block yet.
   * - TR5
     - Single-stage injection gives about 90·ε degrees of I/Q error, and a constant of +0.7 to +1.0 degrees
       at the ss corners added to it (2.998 degrees at ss_cold +2%). A drawn ring's unequal links move the
       span by about a degree for 3 fF.
     - major
     - Trace the constant part and bring it under 0.5 degrees, and record the degrees per fF on one stage
       pair inside and outside the I-to-Q span as the layout's matching limit.
     - iq_residue and lo_iq_phase_error at every corner, and the sensitivity runs in the design notes
       (ss_hot only). The constant is still +0.81 degrees at ss_cold and -0.57 at ff_cold from an ideal
       current, so the fix is not complete.
   * - TR6
     - The bias's feedback loops (gain stage and follower onto vbp, trim integrator, output loop) had no
       stability check, and a 40 um follower had rung at about 30 MHz.
     - major
     - A locked row, bias_loop_phase_margin, of at least 45 degrees at every corner, each loop broken in
       turn in .ac with vring held at its running value and the DAC as load.
     - bias_loop_phase_margin (benches/biasloop.sp at commit 4776e95, at least 77 degrees at every corner
       before the last centring). The foot-starved core in this release has no such bench, so the row is
       pending. Again on the extracted DAC once it is drawn.
   * - TR7
     - signoff starts runs in the order of the rows, and main_function came late, so the four top runs
       started 44 to 52 minutes into CI.
     - minor
     - The lock lists main_function first, and the project's long benches come early in signoff/kedlo.toml.
     - The CI wall time in the README.
