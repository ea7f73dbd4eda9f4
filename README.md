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

The ring in this release is the first circuit: its stages are starved by NMOS feet, with unstarved pull-ups.
Its review found that it cannot hold the tuning range over the whole supply, temperature and passive range
(design review CR1 to CR4), so the plan now feeds the ring from the DAC on its own supply node. That
current-fed core runs on the schematic but does not meet its rows yet, so it is kept off main and is not
judged by signoff. Its first cut is commit a7979fe (reverted by the next commit), and its second cut is
commit e5f88e5 on the branch current-fed. The second cut still misses the DAC headroom row at the slow
corners (the code-63 current moves 1.42% at ss_hot and 4.98% at ss_cold between 1.08 and 1.32 V, against
1%), falls short of code 61 at ss_hot (875 and 449.6 MHz), and, fed from an ideal current, locks with up to
-5.8 degrees of I/Q error at -2%. The design notes ("Current-fed core, first cut" and "second cut") give the
runs and causes, and signoff/pending lists the core with the rows that come with it.

## Results

All transistor figures come from the schematic with estimated wire loads; nothing is drawn or extracted yet.
"CI run" is the whole `.ci/run` on a clean clone at commit 97a041d (the same tree as the commit that restores
the foot-starved core), which ended in SIGNOFF OPEN with exactly the rows listed in signoff/pending failing.

| row | limit | worst figure | where | source | run |
|---|---|---|---|---|---|
| lo_frequency_error | ≤ 100 ppm | 29.7 ppm | ff_cold, point 4 | schematic | CI run |
| lo_iq_phase_error | ≤ 3° | 1.49° | ss_cold, point 3 | schematic | CI run |
| lock_range_2pct | ≤ 100 ppm | 5775 ppm; met at tt, ff_cold and ss_hot, and at ss_cold for −2%; at ss_cold +2% points 1, 2 and 4 miss (140, 5775 and 4300 ppm) | ss_cold, +2%, point 2 | schematic | CI run, pending |
| lock_range_3pct (stretch) | ≤ 100 ppm | 25560 ppm (met at tt and ff_cold) | ss_cold, +3%, point 1 | schematic | CI run |
| iq_residue (own) | ≤ 3° | 2.86° | ff_cold, +2%, point 1 | schematic | CI run |
| low_band_code2 | ≤ 400 MHz | 440.3 MHz, 10 of 40 samples over | ff_cold | schematic, 20 samples | CI run, pending |
| low_band_code61 | ≥ 450 MHz | 459.7 MHz | ss_hot | schematic, 20 samples | CI run |
| high_band_code2 | ≤ 800 MHz | 773.6 MHz | ff_cold | schematic, 20 samples | CI run |
| high_band_code61 | ≥ 900 MHz | 926.9 MHz | ss_hot | schematic, 20 samples | CI run |
| dac_step | ≤ 1.5% | 1.30% | ff_cold, 20 samples | schematic | CI run |
| conversion_gain | ≥ −6 dB | +1.69 dB | ss_hot, point 2 | schematic | CI run |
| power | ≤ 1.0 mW | 0.884 mW | tt, point 4 | schematic | CI run |
| main_function_typical | ≤ 100 ppm | 7.28 ppm | tt | schematic, kedlo_cal in Icarus | CI run |
| main_function | ≤ 100 ppm | 7.28 ppm (ss_hot 0.42, ss_cold 1.14, ff_cold 1.46) | tt | schematic, kedlo_cal in Icarus | CI run |
| bias_startup | ≤ 5 us | 0.94 us | ss_hot, 0.1 us ramp | schematic | CI run |
| calibration_settling | ≤ 7.2 us | not built | | model | pending |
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
| top_code_step (own) | −1 | −1 (also −1 at the other three corners) | tt | schematic, kedlo_cal in Icarus | CI run |
| top_count_agreement (own) | ≤ 1 count | 0.14 counts (ss_cold 0.31, the worst of the four corners) | tt | schematic, kedlo_cal in Icarus | CI run |

In each top run the counter window stepped the code down by exactly one from one step above the dead band,
with the count within 0.31 counts of the one expected from the free-running frequency, and the LO
then locked from the residue that was left. ring_start now counts from the first of three steady full-swing
cycles, where the first cut's bench took the first rise, so its figures are later than before (305.5 ns worst
then).

CI time: the CI run took 122 minutes of wall time and 580 CPU minutes on 8 cores. For its first 80 minutes it
shared the machine with other simulations, which held four of the eight cores, so the wall time of a run on
an idle machine is shorter. The earlier whole run at commit 81123a5, on an idle machine with the same benches
less tempco, took 86 minutes. Neither meets the plan's 75 minutes or the specification's 30-minute aim: the
four top runs take 30 to 45 CPU minutes each and start only after the lock, lockrange, tuning and dacstep
rows, because signoff starts runs in the order of the rows.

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
