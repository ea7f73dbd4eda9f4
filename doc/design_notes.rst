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

One-sided interpolation in the code search
   The code search that replaced the secant pair of the first cut (design review CR6) first interpolated
   only between the two runs that straddle the target. On a saturating f(code) it crawled in from one side,
   and one version stopped on a wrong code after four runs. The search now takes a secant step through the
   two runs nearest the target and keeps it strictly inside the straddling pair, falling back to
   interpolation between the pair only when the secant lands outside it. It ends on adjacent codes or after
   seven runs, and tests/test_code_search.py runs the decks' own loop on made-up f(code) curves.

ngspice control-language traps in the search
   In the control language ``min(a, b)`` is not a two-argument minimum, and it gave wrong pair ends, so the
   decks compare with ``if``. ``set`` lowercases quoted text ("MHz" became "mhz"), so the failure message
   prints the unit outside the set string. A deck cannot see signoff's corner name, so the message names the
   supply and temperature instead.

I/Q error against the maximum time step
   A 30 ps maximum step made the lock deck 28 to 36% faster, but the I/Q error at tt, point 4, rose from 0.21
   to 0.95 degrees, a quarter of its margin, and the code chosen moved by one. The decks keep 20 ps.

Shorter free-running phases in lockrange
   With 6 cycles instead of 10 the free-running frequency moved by 0.04% and the I/Q error at +2% by 0.5
   degrees, because lockrange sets its reference from that frequency. The search phases now read only 3
   cycles after 10 ns, which is enough to pick a code, and lockrange then runs the chosen code once more for
   30 ns to settle and 10 cycles, and sets its reference from that run. The extra settling is there for the
   current-fed core, whose DAC current takes 20 to 30 ns to recover from a step in vring. A search phase is
   now 20 ns in the high band and 30 ns in the low band, against 22 and 34 ns in lock and 30 and 50 ns in
   lockrange before.

Crossed-corner runs stopped at the time limit
   `make crossed` ran at the lowest scheduling priority beside a CI run, and six ringstart runs and eight lock
   runs at the tt and sf corners got so little CPU that signoff stopped them at its 30-minute limit. They
   were run again on their own once the CI run had finished, and the table read them from there. Records
   that share the machine with CI need their own slot, or fewer jobs.

Crossed corners of the foot-starved core
   On nominal devices the foot-starved core fails to bracket a band at 10 of the 28 crossed corners (README,
   crossed corners): every ss point with bcs passives, three ff points with bcs passives, tt at 1.08 V and
   85 C, and sf at 1.08 V. Code 2 of the low band runs at up to 472 MHz there, because the ring runs faster
   at a low supply and with small capacitors, and the locked corners never pair ss or tt with bcs. The fix is
   the current-fed core (design review CR1). Open.

I/Q error at +2% moves with small changes of the reference
   After the lockrange change above, a `signoff sim lockrange` run at ff_cold on the foot-starved core read
   the free-running frequency at point 1 0.03% lower than the CI run at commit 97a041d did, and the I/Q error
   at +2% fell from 2.86 to 0.06 degrees. At -2% it went from 1.83 to 1.24 degrees, and at the other six
   runs (points 2 to 4, both offsets) it moved by 0.01 to 1.37 degrees, all still inside 3 degrees. A 0.03%
   change of the offset should not move the steady-state phase that far, so the 102-cycle window probably
   still holds part of the pull-in transient. Not checked yet.

CPU of each bench
   CPU of each bench at tt on the foot-starved core, sampled every 5 s from each ngspice process while other
   runs shared the machine (so within about 10%):

   ==========  ==========  ===============================  ============
   bench       runs at tt  CPU minutes a run                 total at tt
   ==========  ==========  ===============================  ============
   lock        4           5.2, 4.9, 4.4, 3.4 (points 1-4)   17.9
   lockrange   12          4.0 (point 4, +2%)                about 54
   top         1           35 to 39                          35 to 39
   tuning      1           1.0                               1.0
   dacstep     1           0.9                               0.9
   startup     2           0.04 and 0.10                     0.14
   ringstart   4           1.5 to 2.8                        8.5
   ringlatch   4           1.2 to 1.6                        5.7
   tempco      1           1.5                               1.5
   ==========  ==========  ===============================  ============

   The shorter lock phases and the top deck's 45 ns search phases cut 6 to 8% of the accepted time points
   in those decks. The top runs, at 35 to 40 CPU minutes each and late in the row order, still set the
   length of the whole run.

Saves lost after delete all
   `delete all` in a control block also clears the save entries, so the lock and top decks ignored their
   .save lines and stored every vector (1.94 GB for the top run at ff_cold). The save list now follows
   `delete all`, before the first tran. The runs are the same point for point and take the same CPU (top
   at ff_cold and tt, lock at tt point 4, lockrange at tt point 1 +2%), and the top run needs 69 MB.

Top run held to trtol 1
   The d_cosim logic and its bridges make ngspice drop trtol from 7 to 1 for the whole circuit, so the top
   run's step is set by error control on the ring's edges (median 8.4 ps at ff_cold, never at the 20 ps
   limit) and a third of its steps are rejected. A larger step limit in the counter window therefore saves
   nothing. With `set xtrtol=7` the ff_cold run took 17 instead of 48 CPU minutes, but the free-running
   frequency rose 0.14% at code 23 and 0.65% at code 48 and count_error moved from 0.022 to 0.294 counts, so
   the top run stayed at trtol 1. The lock, lockrange and tuning decks have no XSPICE devices and run at
   trtol 7, so they may read the free-running frequency up to about 0.65% high at the top codes. That is
   within the margins of the bracketing rows in the last CI run, but no finer-step check of those decks has
   been run. Open.

   The `.ci/run` at commit 2ddf239 then ran on a slower machine: the four top runs took about 75 CPU minutes
   each, and the whole run was on course for more than 120 minutes. The top deck now sets xtrtol to 7, as
   the lock decks run, and its figures at the four corners are in the README (`signoff sim ... top` at the
   next commit).

Step limit of the lock decks
   A 40 ps step limit in the lock deck at tt, point 4, made the search pick code 24 instead of 25 (8.71 ppm
   and 0.99 degrees against 3.29 ppm and 0.21) and saved only 12%, because more steps were rejected. The
   limit stays at 20 ps.

I/Q error over mismatch
   `make iq-mismatch` at commit 3ee4921 ran the lock bench at point 3, tt, over 20 mismatch samples of the
   foot-starved core: mean 1.20°, sigma 2.18°, and 4 samples outside 3° (worst 5.45°), against 0.75° on
   nominal devices. The cause is not traced yet. Candidates are the scatter of the mixer LO buffers' delays
   and of the ring stages between the I and Q taps. Open.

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

Current-fed core, first cut
---------------------------

The revised plan feeds the ring from the DAC on its own supply node (vring). Its first cut was built and run
on the schematic with nominal devices, but it is not in this release: it is commit a7979fe, which the next
commit reverts, so that ``git revert 489435c`` brings it back. The figures below come from scratch runs and
`signoff sim` runs of that cut, and the core that signoff judges is still the foot-starved one.

vring too high with narrow drivers
   With 2u/1u drivers and pull-ups, vring reached 1.03 V at ss_hot for 220 uA, which leaves the DAC units no
   headroom at a 1.08 V supply. Drivers of 2 um and pull-ups of 4 um bring it to 0.87 V at the same
   frequency.

Weak keepers latch the ring
   Keepers at 0.3 of the driver width let the ring sit in its common-mode state (no start by 580 ns from the
   latched state at tt), and a 3 um injection device knocked it into the same state. Keepers at half the
   driver width escape in 4 to 10 ns.

Tap duty set by the inverter ratio
   The restored taps are AC-coupled inverters biased at their own trip point. A 0.6/0.3 um first inverter
   gave 57% duty at the mixer switch gate, because its trip point sits below mid-rail, and the duty also
   followed the supply (55% at 1.08 V, 49% at 1.32 V), because the trip point moves against the node's swing.
   Weak cross-coupled pairs on the I and Q taps and on the mixer buffer's middle stage pull the two sides
   into step. In scratch lock runs the duty is then 48.0 to 51.2%, on the 48% edge at ss.

Injection fights the pull-up
   A single NMOS from s3p to vss pulls against the node's own pull-up, which draws from vring, so the ring
   slows while the pulse is on. It held -2% at ss_hot (32 ppm) but not +2% at ss_cold, where the ring sat
   about 2% below its free-running frequency, and a 3 um device knocked the ring into its common-mode state.
   A shorting NMOS across stage 3 did worse, because its crowbar drains vring. A 2 um NMOS to vss on s3p
   with a 2 um PMOS from vdd on s3n (and the same pair, gated off, on every other node) pushes the pair
   apart. From a bench current source it held ±2% in both bands at tt, ss_cold and ff_cold and in the high
   band at ss_hot, but the I/Q error at -2% reached -4.6 degrees at ff_cold, which fails iq_residue. The
   PMOS takes its charge from vdd, and what that does to vring (design review RR2) is not measured yet.

Lock windows that are not whole reference periods
   A scratch lock deck read 80 and 40 LO cycles. With one pulse every three cycles the cycle lengths repeat
   in threes, and on a ring whose phase to the pulse held within 0.001 T these windows read up to about
   1000 ppm. An early "slipped at -2%" reading came from that deck. Windows must span whole reference
   periods, as the project's decks do (102 cycles).

Diode reference against the DAC's drain voltage
   With a plain diode on vbp the unit current rose 4.1% from 1.08 to 1.32 V at ss_hot, because the DAC
   units' drain-source voltage moves from 0.16 to 0.40 V while the diode's stays put. An output loop now
   holds the drains of eight reference units at a node about 0.75 V above ground, so they see the same
   drain voltage as the DAC units. The code-63 current then moves 0.11 to 0.88% between 1.08 and 1.32 V over
   the four corners.

Slow bias after a vring step
   When the ring starts from its .ic state, or a bench changes the code, vring moves 60 to 190 mV in a few
   nanoseconds, the DAC units' gate-drain capacitance kicks vbp, and with the first output loop the DAC
   current ran 17 to 44% off and settled within 0.3% only after 150 to 200 ns. Short free-running phases
   then read the frequency 10 to 17% high, and the lock deck at tt, point 4, found no code for 900 MHz. A
   9.6 pF capacitor from vdd to vbp only slowed the recovery. A weak-inversion diode of about 90 uA on vbp
   now holds it at low impedance, and the precise comparison moved to an integrating node with 10 pF that
   trims vbp slowly. The current settles in 21 to 30 ns at the four corners (a dacsettle run), against a
   20 ns aim, and the bias draws about 130 uA more. With 3 pF on the integrating node the loop integrated the
   start-up kick and left a 1% tail of about 300 ns. Open: the power and the 20 ns aim.

A fixed vring misleads
   An operating point with vring held at a fixed voltage differed from the running ring by up to 1.1% in the
   supply shift (ss_hot), and a cascode that looked better there made the running figure worse (+2.5 to
   +4.6%). The output loop is tuned on the dachead deck, with the ring running.

Merged DAC bits
   A bit drawn as one device of 2^k unit widths was compared with 2^k separate units over 30 mismatch
   samples at tt (gates at vdd - 0.37 V, drains at 0.92 V; unit sigma 1.50% of 2.24 uA). The merged bit's
   current sigma over the separate units' was 0.90 (bit 1), 1.34 (bit 2), 1.15 (bit 3), 1.20 (bit 4) and 1.37
   (bit 5). The kit draws one length and width offset for each instance, and at L = 0.7 um the length term
   does not average down inside a merged device. Only bit 1 meets the 10% test, so the other bits keep every
   unit as its own instance, and merging saves little CPU.

Start-up by leakage
   With its start-up device disconnected the weak-inversion core still left its zero state during a fast
   supply ramp at tt, ss_hot and ff_cold (2.3, 1.7 and 3.0 us), so the planted fault was caught only at
   ss_cold. A keeper that holds np at vdd until the start-up device acts makes the zero state hold, and the
   fault then fails at every corner with the 0.1 us ramp.

DC sweep into a stopped ring
   At its DC point the ring sits at vring 1.02 to 1.05 V at ss_hot, which puts the DAC units in triode: code
   0 gave 101 uA and code 63 130 uA, against about 125 and 250 uA running. The current-fed dacstep deck holds
   vring at the band's running voltage during the DC sweep only.

Finger width of merged devices
   A PMOS drawn as one finger 28 um wide gave 0.37 uA where 4.4 uA was expected, and one 140 um finger read a
   threshold of 0.64 V against 0.36 V for ten 14 um fingers. Wide devices keep fingers of at most 10 to 14 um.

Instance names differ only in case
   Instances XMD and XMd collided in ngspice and one device vanished from the netlist without a warning. New
   devices get names that differ in more than case.

Reference sigma at ff_cold
   The first output loop gave a reference sigma of 1.27 to 1.30% at ff_cold over 60 samples, against 1.2%.
   With the long bias devices drawn as one multi-finger device each instead of m copies (which share one
   mismatch draw) and the loop change above, it is 0.73% at tt and 0.83% at ff_cold. The runs do not split
   the two changes.

Current-fed core, second cut
----------------------------

The second cut is commit e5f88e5 on the branch current-fed. It is not on main and signoff does not judge
it. Its figures come from `signoff sim` runs of scratch decks and of the project's benches on the schematic
with nominal devices.

Code 61 too slow
   Run as whole IP with the first cut's DAC at tt, code 63 reached 786 MHz in the high band and 406 MHz in the
   low band, where the rows need code 61 above 900 and 450 MHz at ss_hot. The tuning bench put code 61 at
   705 and 362 MHz at ss_hot. Ring and band bank fed from an ideal 280 uA ran at 844 MHz, so the ring's
   frequency goes as about I^0.74 between 180 and 280 uA, and the rows need roughly 40% more current than
   the first cut's DAC gave. Code 2 had plenty of room (456 MHz high, 240 MHz low at tt).

Bias current
   A supply split at tt showed the core drawing 588 uA, of which the bias took about 180 uA: the 400 um
   weak-inversion diode on vbp carried 95 uA and its sink 134 uA. Scaling that diode down slowed the DAC's
   recovery after a vring step to 46 to 93 ns, because the diode's gm per uA is fixed and vbp carries about
   8 pF of unit gates. A gain stage (a two-unit PMOS with a 57 kohm rppd feedback resistor) now drives a
   20 um PMOS follower onto vbp. The bias draws 70 to 78 uA at the four corners and settles in 24 to 29 ns,
   except after a code step at ss_cold (72 ns), where the trim loop overshoots by about 0.4%. Open.

Trim loop traps
   A 40 um follower with 77 kohm rang at about 30 MHz. An undegenerated trim into the gain stage left a 0.5%
   tail over 100 ns, because it moved the stage's current one for one; a 41 kohm source resistor fixed that.
   A fast-path sink mirrored from the PTAT node rose about 50% from cold to hot and left the trim no range at
   ss_cold, so the sink now mirrors the flat reference. An NMOS trim ran out of headroom at ss_cold (its node
   sits at 0.12 to 0.19 V).

Headroom against frequency
   With six reference units instead of eight the unit current rose by a third (2.92 uA at tt). vring at
   1.08 V then reached 0.95 V at ss_hot and 0.98 V at ss_cold, and the code-63 current moved 1.42% and 4.98%
   between 1.08 and 1.32 V there, against the 1% of dac_supply_shift. Code 61 still fell short at ss_hot
   (875 and 449.6 MHz). From an ideal 360 uA at ss_hot the ring ran at 947 MHz with vring at 0.96 V; with
   pull-ups, drivers and keepers 1.5 times wider it ran at 823 MHz with vring at 0.87 V. The wider ring buys
   headroom at the cost of about 17% more current for the same frequency, which the power row (1.0 mW at tt)
   may still allow once the taps and bias are cut. Fed from an ideal 360 uA in a scratch lock deck (ring,
   band bank, pulse generator, mixers and prescaler), the wider ring held ±2% at ff_cold and ss_cold (at most
   13.7 ppm), but its I/Q error at -2% was still -4.17 degrees at ff_cold (-2.43 at ss_cold), so width alone
   does not cure the offset below. Open.

Tap current
   With the tap supplies split (tt, 847 MHz) the first cut's taps drew 146 uA, most of it switching current
   into tapmid and the routed outputs rather than crowbar current. Minimum first inverters, smaller output
   inverters and latches, and no route on the three unused taps brought it to 92 uA, with the mixer gate
   duty at 48.2 to 49.7% over the four corners. Driving the mixer straight from the self-biased inverter
   saved more but moved the duty to 55.4% at ss_cold, because the resistive self-bias sets the output's
   average to the input's. Pseudo-resistors of 1 um instead of 4 um slowed the ring from 854 to 777 MHz.

Injection PMOS from vdd sets the I/Q offset
   Locked from an ideal current at ff_cold, the I/Q error sat about -3.3 degrees off, with only about ±1.1
   degrees from the ±2% offset, and -5.8 degrees at -2% in the low band at ss_cold. The PMOS half of the
   injection pair lifts vring by about 1% (design review RR2) and gives the ring its pull toward a faster
   reference. Without it, or with it sourced from vring, +2% did not lock (about -38000 ppm at ff_cold).
   No PMOS size gave both +2% lock and 3 degrees at -2%. An equal second pulse on stage 1, so that the
   correction is shared across the I-to-Q span, was the next thing to try. The third cut found the cause in
   vring instead (below).

Wider DAC units with the same bias
   Scaling the first cut's DAC units from 14 to 20 um at the same vbp lowered the frequency instead of
   raising it (the core drew 517 uA against 588 uA, and code 61 ran at 657 against 778 MHz). The cause was
   not traced before the bias was rebuilt.

Current-fed core, third cut
---------------------------

The third cut is on the branch current-fed (commit 8a21682 and later). Like the second, it is not on main
and signoff does not judge it. Its figures come from `signoff sim` runs on the schematic with nominal
devices, of the project's benches and of scratch lock decks that feed vring from an ideal current.

Wider ring core
   Pull-ups, drivers and keepers are 1.5 times the second cut's (6, 3, 3 and 1.5 um), so that the same
   current runs with vring about 0.1 V lower and the DAC units keep their headroom at 1.08 V.

Injection PMOS pushed charge into vring
   Locked at ff_cold in the high band with the PMOS injection from vdd, stage 3 took 1.08 to 1.20 of T/8 and
   stages 0 to 2 only 0.92 to 0.98, fastest in the cycle after the pulse. The PMOS pulled s3n to 0.97 V,
   0.25 V above vring, and that charge went back into vring through Mup3n and Mkeepup3n, so vring rose 1.3
   to 1.7% with 46 to 59 mV of ripple. With vring held by an ideal source the same lock gave -1.77 and
   +1.11 degrees at ∓2%, close to the 90·ε that the architecture expects, and moving the replica off vring
   changed little. Every pull-up injection device is now an NMOS follower from vdd, which stops about a
   threshold below vdd, and vring then moves 0 to 0.3% in lock. The follower locked +2% at ss_cold in the
   high band only at 6 um (2 um: -9972 ppm, 4 um: -18600 ppm), and its identical dummies on every node slow
   the ring about 7% at a given current.

Scratch lock deck at the wrong reference rate
   The scratch I/Q decks measured the free-running frequency while the reference ran at the high band's
   rate, then locked the low band near 136 MHz. The replica draws from vring in proportion to the reference
   rate, so the locked ring sat faster than the frequency it was offset from, which read as about -3
   degrees of false I/Q offset in the low band. The -5.8 degrees of the second cut came from that deck. The
   deck now measures the free-running frequency again with the reference at a third of the first estimate.

PTAT share followed the supply
   The PTAT branch drained into a node one V_SG below vdd, so at ss_hot its current moved 4.7% and the
   reference 2.1% between 1.08 and 1.32 V. An NMOS cascode brings the reference's own shift to 0.8%.
   XMf's gate moved from vss to n1, so the loop's reference voltage x falls with temperature as vring
   does; with the gate on vss no width held the supply shift at both slow corners (2.5 um: 0.33% hot, 2.20%
   cold). With the DAC units at 20/0.7 um the code-63 current moves 0.34, 0.50, 0.06 and 0.73% between 1.08
   and 1.32 V at tt, ss_hot, ss_cold and ff_cold (dachead), within the 1% of dac_supply_shift.

Temperature with the wider ring
   At the second cut's CTAT share the fixed-code frequency fell about 600 ppm/K at tt (3.2% spread over -20
   to 85 C in the high band). A larger CTAT resistor and a 5:3 output mirror give 0.27% (low band) and 0.19%
   (high band) in the tempco bench. The trim's sink must follow any change of that mirror: with it left at
   3 um the slow trim ran out at 1.08 V and the ss_cold supply shift read 22%.

Band ratio of the wider ring
   The wider ring carries more of its own capacitance, so the band bank's switched capacitors changed the
   frequency by a ratio of only about 1.70 instead of 1.95. High-band code 61 at ss_hot read 875 MHz against
   900, while low-band code 2 at ff_cold read 392.7 MHz against 400, so no DAC current bracketed both bands.
   Band capacitors of 5.75 um instead of 5.2 um (and the replica's band load to match) slow the low band by
   9.3% and the high band by 0.17% at tt. The ratio is lowest at ff_cold (1.71 from an ideal current,
   against 1.87 at ss_cold), which is where low-band code 2 is tight.

Follower width and placement
   A 4 um follower with 2.5 um pull-downs did not lock +2% at ss_cold, because at 1.08 V the follower only
   reaches a threshold below vdd and a wider pull-down does not make up for it. The active follower moved
   to s2p, to put part of the correction inside the I-to-Q span, split the kick over two edges about 45
   degrees apart and lost +2% at both slow corners. From an ideal current the 6 um follower locks ±2% at
   every corner in both bands, with the I/Q error at most +2.89 degrees (ss_cold, +2%, high band). The
   offset-dependent part is about 1.8 degrees at 2%, as expected for injection on one stage, and a
   corner-dependent constant of +0.7 to +1.0 degrees at the ss corners adds to it. +3% does not lock at
   ss_cold in either band (about -33000 and -29500 ppm), and -3% in the low band at ff_cold reads -3.23
   degrees. Open.

Slow DAC recovery
   After a code step at ss_cold the DAC current took 94 ns to settle. The fast path's sink sat in triode
   at 0.15 V and loaded its node with its gate, so the node moved only about twice the vbp error. A sink of
   1 um length instead of 4 um, a fast path at twice the current, a 100 kohm and 1 pF filter on the output
   units' gates (so the kick no longer reaches the trim's integrator) and four times the trim gain bring it
   to 32.4 ns at ss_cold and 34.0 ns at ss_hot, against the 30 ns the lock decks allow, and raise the bias
   current from 77.5 to 116 uA at tt. With the loop's reference change below, the step settles in 31.1,
   21.4, 33.0 and 19.4 ns at ss_cold, ss_hot, tt and ff_cold. Most of the time goes into following vring
   while it still ramps, and a 0.14% overshoot follows at 25 to 35 ns. A lower fast-loop gain was slower
   (33.4 ns at ss_cold), a higher one overshot (37.0 ns at ss_hot), and a capacitor across the feedback
   resistor or on the fast node doubled the overshoot. After the ring starts, the current takes 81 ns at tt
   and 101 ns at ff_cold to settle. Open.

Loop reference against vring's temperature slope
   Raising the unit current for high-band code 61 lifted vring at ss_hot from 0.919 to about 0.94 V, and
   dac_supply_shift there rose from 0.50 to 1.43%: the units had about 4.6 U_T of headroom at 1.08 V, and
   the replica node x sat 28 mV below vring, so the trim could not correct them. x followed n1, which falls
   64 mV from -20 to 85 C while vring falls about 25 mV. A 4 um follower on n1 and a 1 um follower on a1
   (which rises 53 mV) halve the slope. Narrowing the n1 follower alone put x above vring at ss_cold, and
   the replica units went into triode (-6.5%). The code-63 current now moves 0.42, 0.20, 0.14 and 0.67%
   between 1.08 and 1.32 V at tt, ss_hot, ss_cold and ff_cold, high-band code 61 at ss_hot runs at 928.3
   MHz and low-band code 2 at ff_cold at 389.2 MHz (nominal devices, no mismatch run yet), the fixed-code
   spread over temperature at tt is 0.33 and 0.23%, and bias_startup is 1.61 to 2.66 us.

Trim range and reference sigma
   With the trim's node near 0.3 V the reference current changed by 77% per volt of it, and the sink's
   mismatch gave a reference sigma of 2.85% at tt. Four times the trim gain holds the node at 0.48 to 0.61 V,
   and the sigma is 0.97% at tt and 1.07% at ff_cold (20 seeds, a DC deck with vring held at its running
   value). The corner spread of the current depends on the trim setting, so the unit current must be set
   again after any trim change.

Whole IP on the third cut
   Nine whole-IP runs of commit c7e4a5e on nominal devices locked every ±2% case they tried: ss_cold +2% at
   points 2 and 4 (0.34 and 13.2 ppm, where the released core slips), ff_cold -2% at points 1 and 3, and
   ss_hot +2% at point 3. The I/Q error reached 2.998 degrees at ss_cold +2%, point 4, so iq_residue has no
   margin left there, and +3% at ss_cold, point 1, did not lock (27470 ppm). The power row read 1.094 mW at
   tt, point 4, against 1.0 mW. With injection off the mean power moves only about 0.04 mW from code 16 to
   48, so the excess is in the blocks whose current does not follow the code (the bias at 116 uA, the DAC's
   dumped current, the taps, the pulse generator, the mixers' LO buffers and the prescaler). Open.

Search phases shorter than the DAC's settling
   The lock decks read each search phase 10 ns after a code change. On the current-fed core a large code
   step is still settling then: at tt, point 4, code 48 rose from 750 to 931 MHz over its 20 ns phase, the
   search read it as 905.7 MHz and chose it for 900 MHz, and its settled frequency is about 3.7% higher.
   The ring locked anyway, so the run tested a 4% offset rather than the nearest code. The lockrange runs
   set their reference after the final phase's 30 ns settle and are not affected. The search phases must
   wait for the DAC, or the DAC must settle within about 10 ns, before the current-fed core goes on main.

Pulled every third cycle
   In lock at tt, point 4, the LO cycles ran 837, 933 and 937 MHz in turn (895, 901 and 959 at ss_cold +2%,
   point 4). The rows judge only the mean frequency and the mean I/Q error, but the pattern will show as
   spurs at the reference offset from the LO. Not judged by any row yet.

Where the third cut's power goes
   A scratch deck that gives each block its own supply source read 914 uA (1.097 mW) at tt, 1.2 V, high
   band, code 48, locked at 900.6 MHz, close to the lock bench's 1.094 mW. The DAC draws 524 uA whatever the
   code (439 into the ring, 20 into the pulse generator's replica and 65 dumped to vss at code 48, 203 dumped
   at code 16), the bias 116 uA, the taps 96 uA, each mixer's LO buffers 67 uA, the pulse generator's
   reference buffer, squarer and driver 33 uA, and the prescaler 5 uA. The three taps that drive nothing
   (t1n, t3p and t3n) still draw 21 uA, because every self-biased tap input rests at its trip point. The
   dump and those taps together come to about 0.10 mW, so the row needs both of them or cuts elsewhere in
   the bias and the LO buffers, and a tap that is removed must leave an equal load on its ring node.
   The replica's 20 uA from vring lowers the free-running frequency at code 48 from 965 to 937 MHz whenever
   the reference runs, which the calibration sees, since it counts with the reference running. With the
   ring stopped the tap outputs rest near mid-rail and each mixer's LO buffers draw 107 uA instead of about
   70. Open.

Current-fed core on main
------------------------

The third cut's branch was not in the clone when this work started, so the core was rebuilt from the first
cut (commit a7979fe) and the notes above, and it is the core on main from here on. Figures in this section
come from `signoff sim` runs and scratch decks on the schematic with nominal devices, unless a note names a
CI run.

Unit current and its corner ratio
   With the first cut's bias at the third cut's sizes the unit current was 2.14 uA at tt, and high-band code 61
   ran at 701 MHz. From an ideal current with the reference running, 918 MHz at ss_hot needed 494 uA and
   392 MHz in the low band at ff_cold 279 uA, so with a base of 62 the ss_hot unit current must be at least
   0.917 of the ff_cold one. A PTAT share of a third gave 0.87 to 0.91, because the rppd corners and the CTAT
   share both favour ff_cold. A PTAT share near half, a cascode on the PTAT branch and a loop reference that
   follows vring give 0.95.

Diode fast path at the units' length
   A 100 um diode on vbp at L = 0.7 um took the whole sink current and left the trim at zero. The fast path
   is now a gain stage (two DAC units against a sink mirrored from the flat reference) that drives an 80 um
   PMOS follower onto vbp. With a 20 um follower node a sat at 0.10 V at ss_cold, where the sink was in
   triode. The 80 um follower and a 2 um long sink hold it at 0.15 V.

CTAT loop stability
   The biasloop deck found 25 degrees at 160 MHz in the V_GS/R2 loop. 0.5 pF on d5 gives 83 to 86 degrees,
   and the worst loop over the four corners is then the fast path at 77 degrees (ff_cold).

Supply shift at ss_cold
   dachead read 3.3% at ss_cold. XMn7's drain sat on r, one V_SG below vdd, so the PTAT share moved 6% between
   1.08 and 1.32 V. An NMOS cascode cuts that to 2.5%. x from XMf alone also fell 39 mV from ss_hot to
   ss_cold while vring rose 13 mV, and a second follower XMf2 with its gate on n1 sets that slope. The code-63
   current now moves 0.38, 0.04, 0.28 and 0.67% between 1.08 and 1.32 V at tt, ss_hot, ss_cold and ff_cold.

Dead core with the gain stage
   With r dead nothing pulled vbp up, so the DAC drew 450 uA, the startup bench read the core as started and
   the planted fault was missed at tt and ss_cold. Weak pull-ups on a and vbp hold the DAC off until the core
   runs. With the fault patched in, startup reads 1000 at every corner on the 0.1 us ramp.

Trim integrator size
   With 10 pF on m2 the trim slewed for 5.0 us after a 0.1 us ramp at ss_cold. 5 pF gives 3.2 us.

Ring-start kick
   The ring's start from its .ic state dips vbp by about 9 mV, and the DAC current runs 12 to 54% high for the
   first cycles, slew-limited by the follower's 16 uA into about 15 pF of unit gates. Per-cycle currents settle
   within 0.1% in 33 to 49 ns from the start and 35 to 62 ns after a 32-code step, and 22 to 30 ns after a
   one-code step across the major carry (31 to 32). dacsettle's own 0.1% figure reads 150 to 250 ns, because
   its final value is a fixed 20 ns average over partial cycles, which is about 0.07% off. The deck should
   average whole cycles. Open.

Search phases read before the DAC settles
   A search phase 10 ns after a 32-code step read code 48 at 858 MHz. The search now keeps its short
   steering phases but ends in one-code walk phases that alone choose the code: 70 ns after a multi-code
   step, 30 ns after a one-code step, and never before 60 ns from the ring's start. tests/test_code_search.py
   feeds the decks' own search a slowly settling reading, and the search still picks the right code.

Tuning against trtol
   At ss_hot the tuning deck at trtol 1 and at the default trtol 7 agree within 0.034% at codes 2 and 61 in
   both bands (trtol 1 costs 2% more CPU), so the bracketing rows are judged at the default setting. The
   0.65% of the top run comes from its d_cosim devices, which the tuning deck does not have.

Stop conditions in a DC sweep
   `stop when time` left over from dacstep's transient phases gave 128 "time: no such node" errors in its DC
   sweep and voided the run. The deck deletes them before the sweep.

Injection mode on the whole IP
   injmode reads the free-running frequency with inj_en low and high on the whole IP with the reference
   running. The injection gates inside the IP are held at vss through a source on xk.inj, so the ring runs
   free in both modes and only what inj_en changes in the pulse generator can move it. That source carries
   about 430 uA of pulse current with inj_en high and 6 to 9 uA with it low, which shows the pulse is there.

Unread taps as MIM loads
   The three taps that nothing reads (t1n, t3p and t3n) are now MIM capacitors to vss with no supply current,
   and their pins are gone, because xschem exits with code 10 on an output pin with nothing on it. An RC test
   deck put a live tap near 2.5 fF (1.24 um), but the free-running ring then showed +0.24 degrees of I/Q error
   at tt, and 1.5 um gave -0.29 degrees. The MIM is 1.36 um, interpolated.

Smaller LO buffers and taps
   Halving the mixer switch to 1.25 um with its buffer cut each mixer from 69 to 44 uA at tt, and conversion
   gain fell from +1.8 to +0.7 dB (+0.4 dB or better at the slow corners). With a 0.4 um last-stage NMOS the
   gate duty rose to 51.05%, so that device is 0.5 um. Tap outputs went from 1/0.5 to 0.6/0.3 um and the
   latches from 0.5/0.25 to 0.3/0.15 um. The prescaler's input inverter toggled in lock and drew 5 uA, so the
   tap now drives the div_en gate directly.

+2% at ss_cold, high band
   Fed from an ideal current, the 6 um follower slipped at +2% once the taps and mixers were lighter (-822
   ppm). Replica loads of 2.5, 3.5 and 4 um and a 3 um pull-down all did worse. 8 um locked until the idle-tap
   MIMs grew to 1.36 um, and 10 um locks (6.5 ppm, 2.82 degrees). The dummies cost about 8% of ring current.

Constant I/Q part from the injection
   In lock the injected stage-3 transition is short (36.8 degrees of the period at ss_hot +2%), and stage 0
   after it is fast too (44.7 against about 46.7 degrees for stages 1 and 2), so the I-to-Q span carries a
   corner-dependent constant: +0.46 degrees at ss_hot, +0.81 at ss_cold and -0.57 at ff_cold, from an ideal
   current. Load tracing alone does not remove it. Open.

Matching limit of the drawn ring
   At ss_hot +2% (6 um followers, +2.78 degrees before), 3 fF more on both stage-1 nodes, inside the I-to-Q
   span, gave +3.70 degrees, and 3 fF more on both stage-3 nodes, outside it, gave +1.33 degrees: +0.30 and
   -0.49 degrees per fF. The drawn ring's node pairs must match within about 1 fF to hold 0.5 degrees. Only
   ss_hot was run.

Centring after the wider followers
   The 10 um followers moved high-band code 61 at ss_hot from 926 to 868.6 MHz, below 900, while low-band
   code 2 at ff_cold stayed at 380.4 MHz. A unit current 8% higher (XMm 5.55 um against XMd's 24 um, XMsink
   22.7 um so the trim keeps its operating point) with band capacitors of 6.3 um and a replica band load of
   4.5 um gives 931.85 MHz at ss_hot and 378.9 MHz at ff_cold, with high-band code 2 at 673.4 MHz (ff_cold)
   and low-band code 61 at 481.4 MHz (ss_hot). dachead reads 0.22% at ss_hot and 0.41% at ss_cold with 6.0 um
   capacitors and the same current. On that commit (4776e95) the lock deck at tt, point 4, reads 2.60 ppm,
   0.76 degrees and 1.052 mW, lockrange at ss_cold, point 4, +2% reads 6.44 ppm and 2.50 degrees, and at
   ff_cold, point 1, -2% 2.19 ppm and 2.67 degrees. The power row fails by 5%. Open.

Smaller mixer buffers again
   With the mixer switch at 0.8 um and its last two stages cut by a third, the lock at tt, point 4, drew
   1.035 mW (0.017 mW less) with -0.37 dB of gain, and a lock at ss_hot, point 2, read 1096 ppm with its
   halves at -1714 and -477 ppm, so it had not settled. The cause is not traced, and the change was not
   taken.

Solver settings and CPU
   The whole IP's step is held at the 20 ps limit by the ring's edges, so the CPU follows the simulated time.
   On the tuning deck at tt (commit 46b731f), abstol 1e-10 with vntol 1e-5 took 236 s, and reltol 2e-3 and
   4e-3 took 212 and 210 s, all with the project's figures to 0.01 MHz. The project's settings were not timed
   on that netlist (223 s on an earlier one), so looser settings buy back at most a few percent.

CI time of the current-fed core
   The current-fed core with the settled-reading decks was not put into CI. Single runs on the schematic
   took about 9.5 CPU minutes for a lock or lockrange run (walk phases and the 60 ns start), 47.5 for top,
   3.5 to 5.5 for tuning, 4.7 for dacstep, 5.5 for tempco and 10 for injmode, against 4.0 to 5.2, 35 to 39,
   1.0 and 0.9 on the foot-starved core. The whole IP also costs about 0.85 CPU seconds a simulated
   nanosecond against 0.6 before. With 40 mismatch runs each of tuning and dacstep and 64 lock and lockrange
   runs that adds to about 1,400 CPU minutes, about 180 minutes on 8 cores, over the 120 minutes of CI.
   The DAC's 125 unit instances are about a third of the devices; merging them is ruled out by the
   mismatch run above ("Merged DAC bits"). The next steps are a start from a settled bias and vring, so
   that a free-running read need not wait 60 ns after the ring's start, and a search that predicts the
   code from one settled reading. Open.
