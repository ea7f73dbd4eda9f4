# Kedlo

Kedlo is the local oscillator and quadrature down-converter of a wake-up receiver, on IHP SG13G2 with 1.2 V
sg13_lv devices and a 1.08 to 1.32 V supply. A four-stage differential current-starved ring runs at exactly three
times a reference and is injection-locked to it by a narrow pulse on every rising reference edge, in a low band
(400 to 450 MHz) or a high band (800 to 900 MHz) chosen at a pin. A 6-bit current DAC sets the free-running
frequency. In idle slots, with injection off, the calibration logic counts prescaler edges over 256 reference
cycles and moves the code one step toward 192 counts, so the free-running frequency follows temperature and the
lock only has to remove the residue. Taps two stages apart give I and Q, which drive a 50%-duty passive mixer
through buffers.

```
 ref_in ──50Ω──►[pulse_gen]──inj pulse (stage 3)────┐     50Ω──► rf_in
                   │ ref_clk                         ▼            │
                   ▼                 code[5:0]   ┌────────┐   ┌───┴────┐
 cal_en ──►[kedlo_cal (SV)]──────────►[dac]─────►│  ring  │──►│ mixer I│──► bb_ip/bb_in   (stage 0)
   rst_n       ▲   │ inj_en, div_en     ▲        │+ band_ │   ├────────┤
               │   └──────────────────┐ │        │  bank  │──►│ mixer Q│──► bb_qp/bb_qn   (stage 2)
               │ div_out              │ [bias]   └───┬────┘   └────────┘
               └──────────[prescaler ÷4]◄────────────┘ stage 1 tap, buffered
 band ─────────────────────────────► band_bank, pulse_gen
```

## Status

The core that CI judges in this release is still the first circuit: its stages are starved by NMOS feet, with
unstarved pull-ups. Its review found that it cannot hold the tuning range over the whole supply, temperature
and passive range (design review CR1 to CR4), so the plan feeds the ring from the DAC on its own supply node.

That current-fed core is in the history of main. Commit 4776e95 holds it, with the bias, DAC, ring, taps,
pulse generator and mixer rebuilt from the third cut's design notes and decks that read each code only after
the DAC has settled, with the reference at the rate the code is judged against (design review TR2, TR3). The
commit after it, 2ddf239, puts back the foot-starved circuits and benches, so that `git revert 2ddf239`
brings the current-fed core back. It is kept out of CI because its full signoff run needs about 1,400 CPU
minutes by the CPU of single runs, about 180 minutes on 8 cores, and CI stops at 120 (design notes, "CI time
of the current-fed core").

On the schematic with nominal devices at 4776e95, the current-fed core brackets both bands at ss_hot and
ff_cold, with high-band code 61 at 931.85 MHz (ss_hot) and low-band code 2 at 378.9 MHz (ff_cold) from the
tuning deck. The DAC's supply shift is 0.22% at ss_hot and 0.41% at ss_cold, from the dachead deck on the
6.0 um band capacitors. The locks that were run held: tt, point 4, 2.60 ppm and 0.76 degrees; ss_cold,
point 4, +2%, 6.44 ppm and 2.50 degrees; ff_cold, point 1, -2%, 2.19 ppm and 2.67 degrees. It draws 1.052 mW
at tt, point 4, against the 1.0 mW of the power row. Before the last centring (commit e90797c) the bias loops had
at least 77 degrees of phase margin at every corner (biasloop), and bias start-up took 1.1 to 3.2 us with
the planted fault still caught. Nothing has been run over mismatch, at the crossed corners or in `make iq-sweep` on it.
signoff/pending lists the core and the rows that come with it.

## Results

All transistor figures come from the schematic with estimated wire loads; nothing is drawn or extracted yet.
"CI run" is the whole `.ci/run` on a clean clone at commit 1656cff, which ended in SIGNOFF OPEN with exactly
the rows listed in signoff/pending failing. The `.ci/run` at commit 2ddf239 (the same circuits, with the
lock decks' half-window figures added) read the same worst lo_frequency_error, lo_iq_phase_error and
iq_residue and the same two lock_range_2pct misses, which were the figures compared, and adds the rows
lock_settled and lockrange_settled ("run at 2ddf239"). The top deck then moved to trtol 7, as the lock
decks run, and "top at trtol 7" is `signoff sim signoff/kedlo.toml top --samples 0` at the four corners on
commit 2ddf239 with that change. At trtol 1 the CI run at 1656cff read 7.28 ppm and 0.14 counts at tt.

| row | limit | worst figure | where | source | run |
|---|---|---|---|---|---|
| lo_frequency_error | ≤ 100 ppm | 10.8 ppm | ff_cold, point 4 | schematic | CI run |
| lo_iq_phase_error | ≤ 3° | 1.25° | ss_hot, point 3 | schematic | CI run |
| lock_range_2pct | ≤ 100 ppm | 7292 ppm; met at tt, ff_cold and ss_hot, and at ss_cold for −2% and at points 1 and 3 for +2%; at ss_cold +2% points 2 and 4 miss (7292 and 4915 ppm) | ss_cold, +2%, point 2 | schematic | CI run, pending |
| lock_range_3pct (stretch) | ≤ 100 ppm | 24543 ppm (met at tt and ff_cold, missed at 5 of 8 slow-corner runs) | ss_cold, +3%, point 1 | schematic | CI run |
| iq_residue (own) | ≤ 3° | 2.51° | tt, +2%, point 3 | schematic | CI run |
| lock_settled (own) | ≤ 0.2° | 0.052° | ff_cold, point 4 | schematic | run at 2ddf239 |
| lockrange_settled (own) | ≤ 0.2° | 0.62° where the LO slips (ss_cold, +2%, points 2 and 4); 0.052° worst where it locks | ss_cold, +2%, point 2 | schematic | run at 2ddf239, pending |
| bias_loop_phase_margin | ≥ 45° | missed: the Mn5/Mn6 loop has less than 45° at ff_cold; no project bench for this bias yet | ff_cold | schematic | pending |
| low_band_code2 | ≤ 400 MHz | 440.3 MHz, 10 of 40 samples over | ff_cold, sample 16 | schematic, 20 samples | CI run, pending |
| low_band_code61 | ≥ 450 MHz | 459.7 MHz | ss_hot | schematic, 20 samples | CI run |
| high_band_code2 | ≤ 800 MHz | 773.6 MHz | ff_cold | schematic, 20 samples | CI run |
| high_band_code61 | ≥ 900 MHz | 926.9 MHz | ss_hot | schematic, 20 samples | CI run |
| dac_step | ≤ 1.5% | 1.30% | ff_cold, 20 samples | schematic | CI run |
| conversion_gain | ≥ −6 dB | +1.69 dB | ss_hot, point 2 | schematic | CI run |
| power | ≤ 1.0 mW | 0.884 mW | tt, point 4 | schematic | CI run |
| main_function_typical | ≤ 100 ppm | 0.086 ppm | tt | schematic, kedlo_cal in Icarus | top at trtol 7 |
| main_function | ≤ 100 ppm | 0.48 ppm (tt 0.086, ss_hot 0.17, ss_cold 0.25) | ff_cold | schematic, kedlo_cal in Icarus | top at trtol 7 |
| bias_startup | ≤ 5 us | 0.94 us | ss_hot, 0.1 us ramp | schematic | CI run |
| calibration_settling | ≤ 7.2 us | fails where a code's count lies within one count of a dead-band edge; model bench not built | | model | pending |
| model_agreement | ≤ 2% | not built | | model | pending |
| temperature_ramp_lock (stretch) | 0 slots | not built | | model | |
| logic_bench | 0 failures | 0 | | RTL in Icarus | CI run |
| logic_reset | 0 unknown | 0 | | RTL in Icarus | CI run |
| flow_route | 0 | 0 | slow and fast Liberty | routed netlist | CI run |
| flow_setup | ≥ 0 ns | 0.489 ns | slow | routed netlist, 5% derate | CI run |
| flow_hold | ≥ 0 ns | 0.116 ns | fast | routed netlist, 5% derate | CI run |
| ring_start (own) | ≤ 3000 ns | 549.3 ns | ss_hot, low band, code 0 | schematic | CI run |
| ring_latch_escape (own) | ≤ 3000 ns | 10.4 ns | ss_hot, low band, code 63 | schematic | CI run |
| low_band_temperature (own) | ≤ 2% | ±1.48% (502.4, 500.9 and 516.0 MHz at -20, 27 and 85 C, code 32) | tt | schematic | CI run |
| high_band_temperature (own) | ≤ 2% | ±1.21% (963.8, 958.5 and 982.0 MHz) | tt | schematic | CI run |
| top_code_step (own) | −1 | −1 (also −1 at the other three corners) | tt | schematic, kedlo_cal in Icarus | top at trtol 7 |
| top_count_agreement (own) | ≤ 1 count | 0.39 counts (ss_cold 0.48, the worst of the four corners) | tt | schematic, kedlo_cal in Icarus | top at trtol 7 |

In each top run the counter window stepped the code down by exactly one from one step above the dead band,
with the count within 0.31 counts of the one expected from the free-running frequency, and the LO
then locked from the residue that was left. ring_start now counts from the first of three steady full-swing
cycles, where the first cut's bench took the first rise, so its figures are later than before (305.5 ns worst
then).

CI time of this release: the `.ci/run` on a clean clone at commit 7e1b8f5, with an empty HOME and no other
work on the machine, ended in SIGNOFF OPEN with exactly the rows of signoff/pending failing, in 60 minutes of
wall time and 465 CPU minutes on 8 cores (AMD EPYC at 2.25 GHz as /proc/cpuinfo read; the CPU minutes are the
user and system time that `time` printed for the run). The 28 worst figures in its report equal those of the
results table above. The same run read the same figures at commit 2d4f33b in 100 minutes and 776 CPU minutes,
and at commit 1e9f52f in 45 minutes and 351 CPU minutes; these three commits differ only in the README's
CI-time paragraphs, so the spread comes from the machines the runs had, not from the design. All three are
within the 120 minutes that CI allows, the slowest with 20 minutes to spare, and all are over the
specification's 30-minute aim.

The `.ci/run` at 2ddf239 ran on a machine slower than the one of the run at 1656cff: each of its four top
runs at trtol 1 took about 75 CPU minutes, against 35 to 48 before. From its 87th minute, four verification
runs of the top deck at trtol 7 shared its 8 cores for 32 minutes, so its wall time (over 120 minutes) does
not measure CI either. On the same machine the top deck at trtol 7 took 27 to 28 CPU minutes a run, which
saves about 190 CPU minutes, or about 24 minutes of wall time on 8 cores.

Earlier, the CI run took 85 minutes of wall time and 505 CPU minutes on 8 cores. The crossed-corner runs
below shared the machine with it at the lowest scheduling priority, and for its first 6 minutes so did eight
leftover simulations of an aborted start, so an idle machine would be a little faster. It does not meet the
plan's 75 minutes or the specification's 30-minute aim. The four top runs start only after the lock,
lockrange, tuning and dacstep rows (44 minutes in), because signoff starts runs in the order of the rows, and
the top run at ff_cold alone then takes 41 CPU minutes. Its time step is held by ngspice's trtol of 1, which
the d_cosim logic forces on the whole circuit, and the runs that would shorten it moved the figures (design
notes, "Top run held to trtol 1"), so the CI time is still open.

A later `.ci/run` on a clean clone at commit 4ddd2cd (the same circuits, with the decks' save lists fixed)
ended in SIGNOFF OPEN with all 400 figures equal to the run above. It took 148 minutes and 651 CPU minutes,
because four to six simulations of the current-fed core's work shared the 8 cores for its first 90 minutes.
That is over the 120 minutes that CI allows, so it does not measure the design's CI time.

## Crossed corners

`make crossed` runs tuning, startup (0.1 us ramp), ringstart (code 0, low band) and lock (points 1 and 4) once
at each of the 28 crossed corners of the plan, on nominal devices. The table below is its output for the
circuits and benches of commit 1656cff (the foot-starved core), on the schematic. It ran at the lowest
scheduling priority beside the CI run, and the six ringstart runs and eight lock runs that signoff stopped
at its 30-minute limit there were run again on their own and read into the same table.

| corner | process | R, C, HBT | vdd (V) | temp (C) | low 2 | low 61 | high 2 | high 61 | low bracketed | high bracketed | bias settle (us) | ring start (ns) | lock error, point 1 (ppm) | lock error, point 4 (ppm) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_wcs_1v08_cold | ss | wcs | 1.08 | -20 | 340.1 | 491.7 | 698.3 | 1001.3 | yes | yes | 0.81 | 475.8 | 0.86 | 5.82 |
| ss_wcs_1v08_hot | ss | wcs | 1.08 | 85 | 341.3 | 479.9 | 694.4 | 966.8 | yes | yes | 0.94 | 549.3 | 0.09 | 6.00 |
| ss_wcs_1v32_cold | ss | wcs | 1.32 | -20 | 319.1 | 543.1 | 641.2 | 1103.7 | yes | yes | 0.74 | 414.7 | 0.30 | 2.98 |
| ss_wcs_1v32_hot | ss | wcs | 1.32 | 85 | 323.5 | 532.5 | 646.7 | 1071.9 | yes | yes | 0.88 | 506.1 | 0.08 | 5.51 |
| ss_bcs_1v08_cold | ss | bcs | 1.08 | -20 | 444.5 | 588.0 | 826.9 | 1085.9 | no | no | 0.73 | 373.4 | - | 2.06 |
| ss_bcs_1v08_hot | ss | bcs | 1.08 | 85 | 444.5 | 572.6 | 819.7 | 1047.4 | no | no | 0.84 | 428.6 | - | 1.11 |
| ss_bcs_1v32_cold | ss | bcs | 1.32 | -20 | 436.2 | 709.6 | 803.5 | 1304.2 | no | no | 0.66 | 315.5 | - | 0.77 |
| ss_bcs_1v32_hot | ss | bcs | 1.32 | 85 | 443.7 | 689.2 | 813.8 | 1254.8 | no | no | 0.79 | 382.1 | - | 0.77 |
| ff_wcs_1v08_cold | ff | wcs | 1.08 | -20 | 317.5 | 537.2 | 622.3 | 1060.0 | yes | yes | 0.81 | 448.3 | 0.08 | 5.78 |
| ff_wcs_1v08_hot | ff | wcs | 1.08 | 85 | 346.9 | 565.6 | 673.1 | 1102.2 | yes | yes | 0.81 | 394.7 | 0.95 | 3.48 |
| ff_wcs_1v32_cold | ff | wcs | 1.32 | -20 | 296.4 | 495.9 | 571.2 | 960.7 | yes | yes | 0.77 | 411.9 | 1.35 | 4.45 |
| ff_wcs_1v32_hot | ff | wcs | 1.32 | 85 | 319.1 | 530.8 | 606.5 | 1023.5 | yes | yes | 0.78 | 368.3 | 0.56 | 4.16 |
| ff_bcs_1v08_cold | ff | bcs | 1.08 | -20 | 433.4 | 699.7 | 778.3 | 1254.5 | no | yes | 0.73 | 331.7 | - | 1.13 |
| ff_bcs_1v08_hot | ff | bcs | 1.08 | 85 | 471.5 | 724.6 | 840.7 | 1283.9 | no | no | 0.73 | 275.9 | - | 0.55 |
| ff_bcs_1v32_cold | ff | bcs | 1.32 | -20 | 395.5 | 672.0 | 694.0 | 1200.0 | yes | yes | 0.69 | 299.2 | 1.32 | 10.83 |
| ff_bcs_1v32_hot | ff | bcs | 1.32 | 85 | 429.0 | 716.5 | 747.4 | 1271.5 | no | yes | 0.70 | 253.0 | - | 0.70 |
| tt_1v08_cold | tt | typical | 1.08 | -20 | 384.8 | 590.7 | 741.1 | 1128.9 | yes | yes | 0.77 | 399.7 | 4.41 | 2.47 |
| tt_1v08_hot | tt | typical | 1.08 | 85 | 400.7 | 591.2 | 765.1 | 1118.3 | no | yes | 0.82 | 400.7 | 5.78 | 2.23 |
| tt_1v32_cold | tt | typical | 1.32 | -20 | 353.5 | 603.5 | 664.4 | 1154.4 | yes | yes | 0.71 | 352.9 | 0.89 | 0.41 |
| tt_1v32_hot | tt | typical | 1.32 | 85 | 370.2 | 614.8 | 692.0 | 1166.3 | yes | yes | 0.79 | 373.1 | 1.83 | 1.46 |
| sf_1v08_cold | sf | typical | 1.08 | -20 | 404.2 | 617.6 | 773.0 | 1172.0 | no | yes | 0.75 | 377.1 | 5.17 | 1.75 |
| sf_1v08_hot | sf | typical | 1.08 | 85 | 417.6 | 614.0 | 791.4 | 1152.4 | no | yes | 0.83 | 400.1 | - | 2.18 |
| sf_1v32_cold | sf | typical | 1.32 | -20 | 371.9 | 636.9 | 698.9 | 1212.3 | yes | yes | 0.70 | 323.2 | 1.67 | 0.44 |
| sf_1v32_hot | sf | typical | 1.32 | 85 | 386.5 | 644.1 | 720.7 | 1214.3 | yes | yes | 0.79 | 367.2 | 2.09 | 2.61 |
| fs_1v08_cold | fs | typical | 1.08 | -20 | 366.2 | 563.7 | 708.1 | 1083.5 | yes | yes | 0.78 | 425.5 | 3.43 | 3.21 |
| fs_1v08_hot | fs | typical | 1.08 | 85 | 384.1 | 567.6 | 737.2 | 1079.5 | yes | yes | 0.82 | 410.2 | 4.00 | 2.93 |
| fs_1v32_cold | fs | typical | 1.32 | -20 | 335.6 | 572.2 | 629.3 | 1096.7 | yes | yes | 0.73 | 385.3 | 0.39 | 1.69 |
| fs_1v32_hot | fs | typical | 1.32 | 85 | 354.6 | 587.6 | 662.7 | 1118.1 | yes | yes | 0.78 | 380.9 | 1.08 | 3.46 |

Ten of the 28 points fail to bracket a band, all on the low side of code 2:

- ss with bcs passives, at both supplies and both temperatures: code 2 runs at 436 to 445 MHz in the low band
  and 804 to 827 MHz in the high band, so neither band is bracketed and point 1 has no code (code 0 at 424
  to 437 MHz).
- ff with bcs passives at 1.08 V (both temperatures) and at 1.32 V, 85 C: low-band code 2 at 429 to 472 MHz,
  no code for point 1; at 1.08 V and 85 C the high band also misses (code 2 at 840.7 MHz).
- tt at 1.08 V, 85 C (low-band code 2 at 400.7 MHz) and sf at 1.08 V (404.2 and 417.6 MHz; at 85 C there
  is no code for point 1).

Every other measured figure holds: bias start-up within 0.94 us, ring start within 549 ns, and the lock error
within 10.8 ppm wherever a code brackets the point. The foot-starved ring runs faster at a lower supply and
with bcs capacitors, and the locked corners pair bcs capacitors only with ff transistors at 1.32 V and -20 C,
where low-band code 2 is just inside the band (395.5 MHz); this is design review CR1. The current-fed core is
meant to close these points and is not in this release, so signoff/pending keeps them under crossed_corners.

## I/Q error over mismatch

`make iq-mismatch` at commit 3ee4921 (the lock bench at point 3, tt, 20 fixed-seed mismatch samples, on the
schematic of the foot-starved core) gave a signed I/Q error of 1.20° mean and 2.18° sigma, with 4 of the 20
samples outside 3° and the worst at 5.45° (sample 15). The nominal run reads 0.75°. The specification's I/Q
row is judged on nominal devices, where it is met, but the untrimmed error over mismatch is not held, and the
cause has not been traced yet.

## Fixed-code spread

The free-running frequency at fixed codes, in MHz, from `make spread` on the schematic with estimated wire loads
(nominal devices, no mismatch), run at commit ad86820. The spread at a fixed code over the four corners is the
main risk of the design (design review DR1).

| corner | low 2 | low 32 | low 61 | high 2 | high 32 | high 61 |
|---|---|---|---|---|---|---|
| tt | 370.7 | 500.8 | 608.0 | 704.7 | 958.4 | 1159.8 |
| ss_hot | 341.3 | 426.7 | 479.9 | 694.4 | 863.4 | 966.8 |
| ss_cold | 340.0 | 432.8 | 491.7 | 698.3 | 884.9 | 1001.3 |
| ff_cold | 395.5 | 536.1 | 672.0 | 694.0 | 948.3 | 1200.0 |

| band | spread at code 32 (max/min over corners) | ratio f(61)/f(2), worst corner |
|---|---|---|
| low | 1.256 | 1.406 |
| high | 1.110 | 1.392 |

Codes 2 and 61 bracket both bands at every corner on nominal devices, and the spread at code 32 is inside the
plan's budget (1.38 low band, 1.30 high band). The tuning ratio f(61)/f(2) of 1.39 to 1.41 at the worst corner
is below the 1.65 that the plan assumed, so the margin for mismatch and extraction is small where a code sits
next to a band edge. The tightest are code 2 in the low band at ff_cold (395.5 MHz against 400 MHz) and code 61
in the low band at ss_hot (479.9 MHz against 450 MHz).

## Using it

Two commands do all the set-up and work, from the project's root:

| command | what it does |
|---|---|
| `make lo` | builds the netlists and the logic, then runs the main job: the whole IP at tt with kedlo_cal acting in d_cosim, one counter window, then lock |
| `make check` | runs the measurement tests (pytest), then `signoff run` on each configuration in signoff/ |

`.ci/run` installs the Python packages into a venv under build/, builds everything from source, runs
`make check` and prints signoff/pending. Longer records run outside CI, with their configurations in sweeps/:

| command | what it does | CPU |
|---|---|---|
| `make spread` | fixed-code free-running frequency at codes 2, 32 and 61 in both bands at the four corners | about 5 minutes |
| `make tempco` | code-32 frequency in both bands at -20, 27 and 85 C at tt | about 1.5 minutes |
| `make crossed` | tuning, startup, ringstart and lock at points 1 and 4 on nominal devices at the 28 crossed corners of the plan (ss and ff with wcs and bcs passives, tt, sf and fs with typical ones, each at 1.08 and 1.32 V and -20 and 85 C); table in build/crossed/table.md | about 330 minutes |
| `make iq-sweep` | lockrange at offsets of -2 to +2% in 0.5% steps at ss_cold point 4 and ff_cold point 1, with the I/Q error of each half of the window; table in build/iq_sweep/table.md | about 180 minutes on the current-fed core, not run |
| `make iq-mismatch` | the I/Q error at point 3 at tt over 20 mismatch samples (SAMPLES=N for fewer); table in build/iq_mismatch/table.md | about 90 minutes |

JOBS (default 8) sets how many simulations run at once.

## Tools

The project needs ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys and OpenROAD-flow-scripts (for the logic's
flow), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and `signoff`, the
sign-off command installed on the build machine. signoff runs the benches at the four corners, holds each figure to
the specification's limits and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failing item is on the pending list, signoff/pending, which CI prints.

## Layout of the project

| folder | contents |
|---|---|
| schematic/ | xschem leaf cells: bias, dac, ring, band_bank, pulse_gen, prescaler, mixer |
| spice/ | hand-written levels above the leaves: kedlo_core and the IP top kedlo |
| rtl/ | kedlo_cal, the calibration logic |
| sim/ | the Icarus bench of kedlo_cal, the LO model it runs around, and the d_cosim wrapper |
| benches/ | ngspice decks that signoff runs |
| kedlo/ | waveform measurements and the post steps of the decks |
| flow/ | the OpenROAD flow script and constraints of kedlo_cal |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| sweeps/ | configurations of the longer records that run outside CI (crossed corners, I/Q over mismatch) |
| tests/ | pytest tests of the measurement code, and the planted faults in tests/faults |
| doc/ | datasheet, design review and design notes |
