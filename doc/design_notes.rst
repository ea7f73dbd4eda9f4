Design notes
============

Each note is a failure met while the first cut was built, with its cause and fix. Figures come from scratch
runs on the schematic unless a note names a signoff run.

Bias
----

PTAT copy too large
   In weak inversion the sg13_lv NMOS gains about 30% of current for 0.4 V more drain voltage, even at
   L = 2 and 4 um. The PTAT copy came out 36% above its ratio and the unit current moved 60%/V with supply.
   Each NMOS on the n1 net now sits under a cascode that holds its drain at the core's drain voltage (about
   0.17 V), biased from a narrow diode. Supply sensitivity is now 1.5% over 1.08 to 1.32 V.

Start-up device left partly on
   A 0.3/30 um pull-up carried 0.36 uA through narrow-width effects, so the sense node sat at 0.65 V and the
   start-up device added about 3 uA to the core. The pull-up is now 0.15/40 um and the sense device
   2 x 5/0.5 um, and the sense node sits at 0.01 V once the core runs.

Planted start-up fault is caught at one corner only
   With the start-up device's drain open, the beta multiplier still leaves its zero-current state through
   leakage, because its loop gain is about K = 8. The bias_startup row then fails only at ss_cold with the
   0.1 us ramp (7.1 us against 5 us). The design was left as it is, and the fault entry relies on that corner.

DAC
---

Code sweep too slow
   A loop of 64 operating points on the whole IP took 54 s. The dacstep deck now sweeps one source whose
   value B-sources decode into the six code pins, in one DC analysis of 3 s.

Coarse time step
   A 20 ps maximum step put 0.6% of error on the high-band period at code 61 in the short dacstep runs. They
   use 15 ps.

Ring and band bank
------------------

Common-mode latch
   With keepers at 0.15 of the driver width, the DC state in which both outputs of each stage sit at a rail
   held at every corner, even with the noise kick. Keepers are now half the driver width and starved from
   the same head and foot, so their strength follows the code.

Failed operating point drops the .ic
   A floating net in a scratch top made the operating point fail, the transient then started from its own
   operating point without the .ic, and the ring sat at p = n. Every deck now has every pin driven, and every
   measurement asks for full-swing crossings before its window.

Headroom at the slow corners
   At ss and 1.08 V the stack of PMOS head, driver, NMOS driver and NMOS foot ran out of headroom, and the
   frequency stopped following the current. Code 61 reached 716 MHz (high band) and 336 MHz (low band) at
   ss_hot with the nominal DAC current, where the rows need 900 and 450 MHz, and f(61)/f(2) was 1.23. Wider
   starving devices gave 13% more at ss_hot but pushed code 2 at ff_cold above 800 MHz. The ring is now
   starved from the NMOS foot alone (20 units, four times the ictl current), with drivers widened to 3/2 um.
   In scratch runs with an ideal unit current code 61 at ss_hot reaches 981 and 485 MHz.

Common-mode latch without the head
   Once the head was gone, the unstarved pull-up overpowered the 0.5 um keeper NMOS, and a static state with
   p = n near 1.0 V held at ss_hot (code 0, low band) and ss_cold (code 63, low band). Keepers at half the
   driver width (1.5/1 um) leave that state at every corner tried, started from .ic p = n with a small kick.

Low band too high at ff_cold
   With the foot-starved ring, code 2 in the low band ran at 426 MHz at ff_cold. The band capacitor went from
   4.1 to 4.7 um square.

Pulse generator
---------------

Runt injection pulse
   One replica stage on a whole ring half's current gave an 86 ps delay, and injp peaked at 0.38 V. Later, a
   NAND of the reference, the slow replica ramp and inj_en gave a pulse that peaked at 0.74 V, because the
   pull-down weakened while the pulse was still falling, and at a 2% offset the LO did not pull at all
   (901.7 MHz against 884.5 MHz). The replica output is now squared up by a tap-size inverter, inj_en gates
   the reference ahead of the replica, and the pulse is a NOR of the gated reference and the squared-up
   delay. injp and injn are full swing in both bands.

Pulse too wide after the ring change
   The foot-starved ring reaches 900 MHz on 22% less current, and the replica's delay follows the current, so
   the pulse grew to 221 ps against T/8 = 142 ps. The replica now has the ring's driver sizes and 11 foot
   units against a ring half's 20, and its band capacitor is 0.6 of the ring bank's. The pulse is about
   1.1 T/8 in both bands. At 0.92 T/8 the high band failed a 2.5% offset once the keepers were strengthened.

Lock range at the slow corners
   In the whole-IP run of the stacked ring (the CI run at commit d22e61e, cut short), the LO locked at every
   point at tt and held 2% there, but lost lock at 900 MHz at ss_hot (949 ppm) and ss_cold (3117 ppm), and
   held 2% only at point 1 of the slow corners. The injection strength at the slow corners is open.

Mixer and prescaler
-------------------

Load resistor too small
   A 1.5 kohm load with 3.7 pF (the same 5.5 ns hold RC) gave +0.26 dB at ss_cold and 900 MHz, because the low
   resistor divides the held voltage against the switch path. 5 kohm with 1.1 pF gives +2.1 dB.

LO buffer power
   The first sizing (3 um switch, 3/1 um last stage) drew 163 uW at tt and 900 MHz for both mixers. A 2.5 um
   switch with a 2.4/0.8 um last stage draws 140 uW. A 2/0.6 um stage saved more but moved the duty to 50.9%
   and overlapped the two gates for 1.9% of the period, so it was not taken.

Benches
-------

Comparison signs in .control
   A '>' inside .control is read as an output redirect, so the decks compare with gt and lt.

Vector elements in echo
   '$&free[0]' is not expanded by echo, and the lock deck's first run stopped there. Elements are copied into
   plain vectors first.

Simulation time
   The first lock run at tt (point 4) took 8.7 minutes of CPU and the top run about 1.8 s for each
   nanosecond, because of the DAC's 139 unit devices and, in top, the logic's events. In a 40 ns test on the
   whole IP, reltol 1e-3 instead of 1e-4 ran 1.75 times faster and moved the frequency by 0.09%, and KLU gave
   another 1.3 times with identical results. The signoff settings now use gear, reltol 1e-3 and KLU.

Code 61 skipped in the tuning deck
   A continue inside the code loop, meant to skip code 32 unless the spread table asks for it, also skipped
   code 61, so the CI run at commit ad86820 had no code-61 figure and its two rows read as not measured. The
   code list is now a control variable.

Frequency spread over mismatch
   With 20 mismatch samples the fixed-code frequency at ff_cold varies from 353 to 440 MHz at code 2 in the
   low band (sigma about 6%), against 395.5 MHz on nominal devices. The ring's mirror and foot devices are at
   L = 0.3 um, and the scatter is larger than the DAC's 0.7% per unit, so the mirror is the first suspect; that
   has not been confirmed by a run yet. low_band_code2 is open with its figure.

Lock range at the slow corners, foot-starved ring
   In the CI run at commit ad86820 every point locked at every corner with the code nearest three times the
   reference (worst 56.7 ppm, ss_hot at 900 MHz), and 2% offsets held at tt and ff_cold. At ss_hot and ss_cold
   only point 1 held 2%, and the main function lost lock from the 1.7 to 1.9% residue that one step above the
   dead band leaves. The injection gate and pulse were the same at every corner, while at 1.08 V the gate's
   conductance near mid-rail falls faster than the ring's drive.

   Attempts, each a `signoff sim signoff/kedlo.toml lockrange` run on a copy of commit 1d6a4de with one change,
   on the schematic without mismatch. Figures are the locked frequency error (at most 100 ppm):

   ==================================================  ============================  ===============================
   change                                              ss_hot, point 4               ss_cold
   ==================================================  ============================  ===============================
   none (CI run at commit 1d6a4de)                     -2%: 21267 ppm                ±2%: lost at points 2 to 4
   gate 2/4 um, dummies alike                          -2%: 21257 ppm                point 4, -2%: 20569 ppm
   gate 1.5/3 um, replica on 9 foot units              -2%: 21539 ppm                point 4, -2%: 19604 ppm
   replica on 7 foot units (7/11 of the current)       -2%: 2114, +2%: 103 ppm       point 4, -2%: 3.2 ppm
   replica on 6 foot units                             -2%: 5.4, +2%: 27.5 ppm       +2%, points 2, 4: 4378, 4395
   replica on 5 foot units                             -2%: 2.9, +2%: 16.8 ppm       +2%, points 2, 4: 5775, 4300
   replica on 4 foot units                             not run                       +2%, points 2, 4: 17289, 9301
   replica on 3 foot units                             not run                       +2%, points 2, 4: 27828, 23809
   replica on 5 units, gate 1.5/3 um, dummies alike    not run                       +2%, points 2, 4: 10.1, 7.4
   ==================================================  ============================  ===============================

   A stronger gate alone did not help; the pulse width did, up to a point. With 7 units the 900 MHz point at
   ss_hot pulled in and then slipped after about 280 ns. At ss_cold +2% no width alone locked: 5 and 6 units
   slipped at 4300 to 5800 ppm, 4 and 3 units did worse, and 5 units kept the larger margin at ss_hot. Five
   units with a 1.5/3 um gate locked at ss_cold +2%, but the larger gate and its dummies load every ring
   node, and a tuning run at ss_hot put code 61 of the high band at 930.4 MHz against 966.8 MHz, which uses up
   the margin of high_band_code61 over mismatch (926.9 MHz worst at 20 samples). That combination needs the
   DAC recentred and is the next attempt.

   The replica now runs on 5 foot units, and the pulse is 304 ps at 900 MHz at tt, 0.27 of an LO period (a
   run of the lock deck at tt, point 4, that saved injp). In `signoff sim lock lockrange` on these netlists,
   lock_range_2pct fails only at ss_cold +2% (points 1, 2 and 4, worst 5775 ppm), lock_range_3pct is met
   at tt and ff_cold, and the I/Q error rose from 0.82 to 1.49 degrees worst (ss_cold, point 3), still
   inside 3 degrees. `signoff sim top` at each corner then locked from the residue that the counter window
   leaves, at ss_hot and ss_cold as well (0.41 and 2.61 ppm), so main_function is met.

Top bench time-out
   In the CI run at commit ad86820 the top runs at tt and ff_cold were stopped by signoff's 30-minute limit,
   with eight decks sharing eight cores; the slow-corner runs finished. A lone run at tt, started before the
   limit was raised, also stopped at 30 minutes (29.8 minutes of CPU, in the last 0.4 us of the locked
   phase), so the deck needs a little over 30 minutes of CPU at tt. The top bench now has 90 minutes, and in
   the CI run at commit 1d6a4de (91 minutes in all) every top run finished. A shorter top deck (fewer
   free-running phases, or a coarser step in the counter window) would bring the CI time back toward its
   45-minute aim.

Calibration logic
-----------------

Model hangs the bench at time zero
   The LO model's frequency block, written as always @*, never ran at time zero in Icarus, so the divided
   clock was scheduled with a zero delay and the bench hung. The block now has an explicit sensitivity list,
   the frequency starts at zero, and the divider waits while it is not positive.

Window closed before cal_en is seen
   A bench case that drops cal_en at window cycle 255 expected the count to be discarded. cal_en reaches the
   logic through a two-flop synchroniser, so the window has already closed and the count is valid. The case
   now expects one step there, and cycles 1 and 128 expect the count to be discarded.
