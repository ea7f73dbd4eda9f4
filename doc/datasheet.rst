Kedlo datasheet
===============

Kedlo is an LO injection-locked at exactly three times a reference, in two pin-selected bands, with a quadrature
passive mixer, on IHP SG13G2 with 1.2 V sg13_lv devices. Between receive slots the calibration logic measures the
free-running frequency against the reference with counters and trims it, so the lock only has to pull the LO
across the residue. Every figure below names the run that made it and whether it comes from the schematic, an
extracted layout or the model. This is a first cut: no block is drawn yet, so every transistor figure is from
the schematic with estimated wire loads.

Operation
---------

The ring is four pseudo-differential current-starved stages with cross-coupled keepers. An NMOS diode takes the
DAC current, and every half-stage is starved by an NMOS foot mirrored from it (the pull-ups are not starved), so the
frequency follows the current. The band bank hangs a cap_cmim on every ring node, and band = 0 grounds their
bottom plates to halve the frequency. On each rising reference edge the pulse generator closes a transmission gate
across stage 3 for about a quarter of an LO period. The pulse width comes from a replica starved stage on the same
current, with its own band load, so it tracks the LO period at every corner.

In an idle slot (cal_en high) kedlo_cal turns injection off and the prescaler on, and counts prescaler edges over
256 reference cycles. At three times the reference the count is 192. A count below 190 steps the code up, and one
above 194 steps it down, once a window. A code whose count lies within one count of 190 or 194 can read either
side, so it may move one more step several windows later. When cal_en falls the logic finishes its handshake, turns
the prescaler off and injection back on, and stops its own clock.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - ref_in
     - in
     - reference, 133.3 to 150 MHz (low band) or 266.7 to 300 MHz (high band), CMOS levels
   * - band
     - in
     - 0 selects 400 to 450 MHz, 1 selects 800 to 900 MHz
   * - code[5:0]
     - in
     - tuning code, from kedlo_cal or from pins
   * - inj_en
     - in
     - injection enable, low while calibrating
   * - div_en
     - in
     - prescaler enable, high while calibrating
   * - div_out
     - out
     - LO / 4, to kedlo_cal
   * - ref_clk
     - out
     - buffered reference, to kedlo_cal
   * - rf_in
     - in
     - mixer input, DC at 0 V
   * - bb_ip, bb_in, bb_qp, bb_qn
     - out
     - differential I and Q baseband

kedlo_cal has the ports clk_ref, clk_div, rst_n, cal_en and code_preset[5:0] (loaded after reset), and drives
code[5:0], inj_en, div_en and count[8:0] (the last window's count, 0 after a time-out).

Performance
-----------

The results table at the head of the README gives every row of the specification with its limit, worst figure,
corner and the run that made it. In short, from `signoff sim` runs of the lock, lockrange and top benches on the
schematic at commit 37666fa: with the code set at pins, at the typical corner the LO locks at all four band-edge
points within 3.5 ppm and holds a 2% reference offset at all four (3% at points 1 and 4), the I/Q error is at most
1.13 degrees (2.51 degrees with a 2% offset), the conversion gain is +2.08 to +2.29 dB and the power at 900 MHz is
0.88 mW. A 2% offset holds at every corner except ss_cold at +2%; the low band's lower edge at ff_cold over
mismatch is not met yet, and the bias's Mn5/Mn6 loop has less than 45 degrees of phase margin at ff_cold.

The main function (one counter window from one step above the dead band, then lock) is met at all four corners:
the window stepped the code down by one with the count within 0.31 counts of the free-running frequency, and
the LO locked within 7.28 ppm (tt; 0.42 to 1.46 ppm at the other corners), in the CI runs at commits 97a041d and 1656cff.
The earlier figures of this page come from runs at commit 37666fa, whose lock and top decks searched the code
with fewer, longer free-running runs. The plot below is from that commit, so its preset and time axis differ
from the current deck's.

.. figure:: plots/top_tt.png

   The top bench at tt on the schematic (`signoff sim signoff/kedlo.toml top --corner tt --samples 0` at
   commit 37666fa), drawn by ``python3 -m kedlo.plots RUN_FOLDER doc/plots/top_tt.png``. Up to 0.25 us the
   bench measures the free-running frequency at a few codes to choose the preset; kedlo_cal then loads code 21,
   counts one window, steps to code 20, and turns injection on, after which the LO sits on three times the
   reference (dashed).

Calibration logic
-----------------

kedlo_cal closes timing in the stock OpenROAD flow at 300 MHz on the reference clock and 350 MHz on the count
clock, with a 5% derate, at the slow and fast Liberty corners: worst setup slack 0.489 ns (slow), worst hold
slack 0.116 ns (fast), no routing violation (flow bench, 307 cells after synthesis, 51 flops and one latch).
The flow's vectorless power estimate with every clock running is 1.37 mW (slow) to 2.10 mW (fast). That is an
upper bound, because the reference-domain clock is gated and the count clock stopped while the LO is locked.
