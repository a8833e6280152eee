# N-path part

npath300 down-converts its input in four differential paths, filters each path in an OTA with RF‖CF feedback, and up-converts the four paths onto one output. `atalaya size npath --fclk 300e6 --gain 10 --bw 8e6` sizes that part from the gm/ID tables and the OTA that `atalaya size ota` has sized, and predicts the filter's figures at every locked corner from the tool's own periodic model. It writes the sizes into the `[npath]` table of `designs/npath300/design.toml` and the predictions under `npath` in `designs/npath300/predictions.json`. No transistor-level filter exists yet, so nothing here is measured.

## Equations

Each virtual ground sees all three branches of its path, so R_vg = (R1 + Ron)/(1 + √2), and loaded by RF and R_vg the OTA is a transconductor with a loop gain T0 = gm·R_vg. With T0 → ∞ the pin-referred passband gain is

    G∞ = (4/π) · sinc(π/8) · RF / (R1 + Ron)

and the real gain is lower by the finite loop gain and by the load that each T/8 output window puts on a path. The RF bandwidth is about 1/(π·RF·CF). These are the starting points of the sizing. The figures that the tool reports come from the periodic model below, not from the formulas.

## Sizing

| quantity | rule | value |
|---|---|---|
| R1 + Ron, weight-1 branch | about 10 kΩ, for T0 of about 11 | 10 kΩ |
| down-conversion switch | Ron at most 10% of the branch at the slowest corner, with vddd at 1.425 V and the source at VCM; overdrive at least 0.25 V there | 10 µm in 2 fingers, L = 0.35 µm |
| side-branch switch | the weight-1 switch over √2, so that switch and resistor scale together | 7.07 µm in 2 fingers |
| up-conversion pair | the width, from 2.5 µm to 20 µm, with the most gain at tt in the model, whose pins carry the junctions and gate capacitance of eight devices | 5 µm in 2 fingers, each device of the pair |
| weight resistors | identical res_high_po units, 12 in each side of the weight-1 branch and 17 in a side of a weight-1/√2 branch (0.17% from √2), with the typical Ron subtracted | 1.41 µm × 2.29 µm units |
| second pole | a MIM at each weight resistor's midpoint, the highest of 20, 17, 15, 13 and 11 MHz that gives 30 dB at 50 MHz from fclk at every corner with the bandwidth inside 4 to 12 MHz | 11 MHz |
| RF, CF | stepped until the model gives the requested gain and bandwidth at tt | 8 segments of 0.35 µm × 3.02 µm, and a 23.2 µm MIM |
| clock driver | an even number of inverters from 1 µm NMOS and 2 µm PMOS, tapered by about four into the gates of two weight-1 switches, four side switches and four up-conversion devices a phase | 2 stages tapered by 5.44 into 196 fF |

The plan asked the up-conversion pair to settle each output pin to 1% within its T/8 window at VCM + 0.15 V. A pair wide enough for that loads the pins with the gates of eight devices, and the first transistor-level filter, with pairs of 60 µm sized by that rule, gave 3.5 dB at tt against 10 dB predicted, because the model then counted only the junctions. With ideal switches in place of the transistors the same filter gave 9.9 dB. The model now counts the devices' gate capacitance on every switch terminal, at the mean of its on and off values, and the pair is sized for gain. The 5 µm pairs settle a pin with a time constant of up to 343 ps, against 90 ps for 1% in T/8, which is listed in `signoff/pending`.

The second pole sits after the commutating switches, where the signal is at baseband, so the loop does not suppress it and it also filters the ripple at 2·fclk and 4·fclk that a 3·fclk tone leaves (design review DR-4 and DR-19). The side branches scale the midpoint capacitor by 1/√2, so every branch has the same pole.

The command refuses a bandwidth outside the specification's 4 to 12 MHz and a gain under its 8 dB, and it refuses a sizing that misses a binding row at any corner in its own prediction. In each case it names the constraint and writes nothing.

## Periodic model

`atalaya/lptv.py` solves a linear network whose switches change state at the eight equal steps of a clock period. In each step the network is a fixed linear system, so the tool takes its exact transition over the step with a matrix exponential. The periodic steady state for a tone e^(jωt) then follows from one linear solve over the period, and the amplitude of every output harmonic at ω + n·ω_clock comes from integrals over each step in closed form, without sampling. A waveform with steps therefore gives its small harmonics exactly.

`atalaya/npath.py` builds the filter in that form: the 100 Ω differential source through 10 pF a pin, the pin junctions of the 24 down-conversion switches a pin, the twelve branches with their switch resistance, resistor halves and midpoint capacitors, RF‖CF, each OTA as a transconductor with its output resistance, output capacitance, input capacitance and one further pole, the up-conversion pairs, and 50 fF with the pairs' junctions on each output pin. The OTA macromodel comes from the tables at each corner: gm of the pair, the DC gain, the output capacitance as the prediction of `atalaya size ota` counts it, and a further pole that gives the predicted phase margin. The gain is the differential output over the differential pin voltage at the tone's own frequency, as the gain testbench will take it (DR-3).

## Predictions

Made by `atalaya size npath --fclk 300e6 --gain 10 --bw 8e6` on commit 06a936e.

| corner | T0 | gain at 100 MHz (dB) | at 300 MHz | at 500 MHz | bandwidth (MHz) | attenuation at 50 MHz (dB) | HR3 (dB) | HR5 (dB) | \|Zout·Y\| | loop gain at 2·fclk | at 4·fclk |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11.45 | 10.77 | 10.00 | 9.08 | 7.99 | 34.87 | 73.61 | 83.72 | 0.13 | 0.60 | 0.23 |
| ss_hot | 12.12 | 10.52 | 9.51 | 8.23 | 6.27 | 39.03 | 73.43 | 84.80 | 0.14 | 0.49 | 0.18 |
| ff_cold | 11.20 | 11.05 | 10.48 | 9.86 | 10.49 | 30.24 | 74.74 | 83.05 | 0.11 | 0.79 | 0.33 |
| sf | 11.20 | 10.79 | 10.09 | 9.29 | 7.99 | 34.84 | 73.70 | 83.58 | 0.13 | 0.59 | 0.23 |
| fs | 11.37 | 10.70 | 9.82 | 8.75 | 7.99 | 34.92 | 73.20 | 83.72 | 0.14 | 0.59 | 0.23 |

Every binding row of the specification holds in the prediction, and so do the stretch rows on the gain at 500 MHz and the attenuation at 50 MHz. HR3 and HR5 are those of a filter without mismatch or skew, so they show only how well the weights and the windows work. The output loading |Zout·Y| stays within the plan's 0.15.

## Comparisons

`tests/test_lptv.py` renders the same network as an ngspice deck (`lptv.deck`, template `atalaya/templates/network.sp.j2`), with ideal switches of the same on-resistance driven by pulses in their closed intervals and the same OTA macromodel, and runs a coherent transient of 90 clock periods to settle and 75 to record. The figures below are from that test with a hand macromodel (gm 2.76 mS) at fclk 300 MHz.

| case | model | ngspice |
|---|---|---|
| ideal OTA, against G∞ = 12.244 dB | 12.237 dB | 12.234 dB |
| gain at fclk | 10.293 dB | 10.290 dB |
| gain at fclk − 4 MHz | 7.883 dB | 7.881 dB |
| gain at fclk + 4 MHz | 6.861 dB | 6.858 dB |
| HR3 | 72.40 dB | 72.39 dB |
| HR3 with one side branch at weight 1/2 | 33.97 dB | 33.98 dB |

The test requires 0.1 dB against G∞, 0.2 dB in gain and at the band edges, 2 dB in HR3, and that one weight at 1/2 moves HR3 by more than 10 dB in both. Exchanging the phases of the two side branches gives the mirror image of the filter, which leaves HR3 where it was by symmetry (within 0.1 dB), so the test holds that exchange by the phase of the gain at fclk instead, which it turns by about 9° when the two side weights differ. `tests/test_size_npath.py` holds the half-circuit loop gain to the worked case of design review DR-1.

## The filter on the schematic

The cells `branch` (weight 1), `branch_side` (weight 1/√2), `driver`, `path` and `npath300` are emitted by `atalaya emit` as xschem schematics and symbols from the `[npath]` table, and `signoff` lists them with no layout yet. Each path holds one OTA, its three branches, RF‖CF on each side and four up-conversion pairs, and `npath300` holds the four paths, the bias cell and eight drivers.

## Tone testbenches

The `gain`, `harmonics` and `sweep` testbenches share their conditions. Each drives `ph0` to `ph7` with ideal 50% phases, each delayed by k·T/8, through the transistor-level drivers. Phases 4 to 7 start high, as they stand at the start of every period once the filter has settled, so the first period does not kick the baseband nodes. The source is 100 Ω differential through 10 pF a pin, each output pin carries 50 fF, the pins start at VCM and the time step is at most T/80. Every figure is the differential output over the differential pin voltage (design review DR-3), taken by the exact Fourier integral of the straight lines through the samples. Each post script prints `cpu_s`, the analysis seconds that ngspice gives for its runs.

| testbench | runs | settling | window | figures |
|---|---|---|---|---|
| `gain` | one tone at fclk, 10 mV | 300 ns | 12 clock periods | `gain_db`, `gain_error_db` |
| `harmonics` | tones at fclk, 3·fclk and 5·fclk, 10 mV, each alone, and one run without a tone | 150 ns | 12 clock periods | `hr3_db`, `hr5_db`, each transfer, the empty-bin level and `spur_fclk_dbc` |
| `sweep` | tones of 2.5 mV at fclk + 0, +2, −4, +6, −8, +10, −12 and +50 MHz together | 200 ns | one period of the 2 MHz grid and two shifts of 5 clock periods (533 ns) | `bw_mhz`, `att50_db`, `bw_error_pct` |

### Settled check

Each window is cut into three equal parts, or for the sweep into three windows of one grid period that are each shifted by 5 clock periods from the last, so that every part holds whole periods of every tone. A settling term that changes by a factor q from one part to the next leaves the mean of the three |d1|·|1 + q + q²|/(3·|1 − q|) from its settled value, where d1 is the step from the first part to the second and q the second step over the first, a complex ratio that also covers a ringing term. The post scripts take q from the three parts, cut its size to 0.9 where no decay shows, and count at least half the larger step, so scatter that no decaying term explains still weighs. The earlier check, the two halves of the window within 0.05 dB, understated the error of a wrong start by about 2.6 times. On the schematic at tt, a gain run with 200 ns of settling read 9.293 dB, 0.021 dB under a run with 600 ns, and the three-part bound gave 0.023 dB.

The bound assumes one decaying term. `tests/test_tones.py` keeps two cases where it falls short as listed misses: a fast and a slow term together, where the bound read 0.19 against a true 0.30, and a term that decays by more than 0.9 a part.

| testbench | what the bound does |
|---|---|
| `gain` | voids `gain_db` and `gain_error_db` when the gain may still move by more than 0.05 dB |
| `harmonics` | lowers the gain and raises each transfer by its bound, so `hr3_db` and `hr5_db` are the least rejection that the run allows |
| `sweep` | voids `bw_mhz` and `bw_error_pct` when moving every level by its bound and the fclk tone's moves the bandwidth by more than 2%, and voids `att50_db` when the two bounds of its tones add to more than 0.5 dB |

### Harmonic rejection

HR3 is the gain at fclk over the larger of the 3·fclk tone's transfers to 3·fclk and to fclk, and HR5 likewise. The three tones run alone, in three transients of one deck (`alterparam` and `reset`), because any asymmetry of the filter (a skewed phase line, a mismatch sample, an extracted path) puts the 3·fclk tone's transfer to fclk on the fclk tone's own bin (design review DR-29).

The paths' DC offsets are up-converted by the output windows into a tone at fclk and its odd harmonics of their own. In the ten mismatch samples at tt it read −23.2 dB to +6.1 dB of the fclk tone's output at fclk, so HR3 read −6 dB to 22 dB there before it was taken off, where the transfers give 47 dB to 60 dB (DR-35). The deck therefore runs a fourth time without a tone, and the post script takes that run's output off each tone run's output before the transfers are formed. It prints the level as `spur_fclk_dbc`. The same subtraction takes off the start-up transient that all four runs share.

On the schematic the transfer of a 3·fclk or 5·fclk tone to fclk is a numerical floor rather than a figure of the circuit (DR-34). The 3·fclk tone at tt gave these transfers, with 21 periods in each run:

| time step, tolerance | settling (ns) | to 3·fclk (dB) | to fclk (dB) | to 7·fclk (dB) | CPU (s) |
|---|---|---|---|---|---|
| T/160, reltol 1e-4 | 300 | −60.3 | −58.7 | −82.2 | 120 |
| T/80, default | 300 | −60.7 | −56.3 | −80.1 | 58 |
| T/80, default | 150 | −60.7 | −55.1 | −79.0 | 35 |
| T/60, edges of T/40 | 150 | −59.2 | −47.6 | −71.4 | 32 |

The runs were made side by side on this machine, so their CPU compares only among them. The transfer to itself stays within 1.5 dB while the transfer to fclk moves by 11 dB, so the bench keeps T/80. The post script prints each transfer (`hr3_self_db`, `hr3_fclk_db` and likewise for HR5) and the largest level of the empty bins between fclk and 2·fclk and between the tone and the next multiple of fclk (`hr3_floor_db`, `hr5_floor_db`). Error that repeats every period lands on the multiples of fclk and does not show there, so this table stands for it.

### Bandwidth and attenuation

The sweep tones run together in one transient. They sit on one 2 MHz grid, positive offsets at 2 mod 4 MHz and negative ones at 0 mod 4 MHz, so that the image of each (at fclk minus its offset) lands on a bin with no tone. Each level is taken against the gain at fclk. Each band edge is the first −3.01 dB crossing going outwards from fclk, found on the cubic through the two points that bracket it and one neighbour on each side. A side with no bracketing pair voids `bw_mhz`. `att50_db` is the level at fclk + 50 MHz, and `bw_error_pct` is the distance of `bw_mhz` from the prediction of `atalaya size npath`, over the measured bandwidth.

The points are 4 MHz apart on each side, so the cubic has an error of its own. On the periodic model's response at the five corners it read the bandwidth 1.05% high at tt, sf and fs, 0.60% high at ff_cold and 0.32% low at ss_hot.

## Figures on the schematic

The tables give `signoff run signoff/npath300.toml` on the schematic at commit 9dfe850 (the run of `.ci/run` on a clean clone), beside the predictions of `atalaya size npath` (commit 06a936e), at the five locked corners.

| corner | gain at 100 MHz, predicted (dB) | simulated | at 300 MHz, predicted | simulated | at 500 MHz, predicted | simulated |
|---|---|---|---|---|---|---|
| tt | 10.77 | 10.83 | 10.00 | 9.31 | 9.08 | 7.21 |
| ss_hot | 10.52 | 10.39 | 9.51 | 8.45 | 8.23 | 5.13 |
| ff_cold | 11.05 | 11.09 | 10.48 | 9.99 | 9.86 | 8.78 |
| sf | 10.79 | 10.74 | 10.09 | 9.45 | 9.29 | 7.76 |
| fs | 10.70 | 10.73 | 9.82 | 9.01 | 8.75 | 6.09 |

The rows `gain` (at least 8 dB) and `gain_prediction` (at most 1.5 dB) hold at every corner, the least gain 8.45 dB at ss_hot and 300 MHz and the largest error 1.06 dB there. The stretch row on the gain at 500 MHz is missed at four corners (5.13 dB at ss_hot), where the model is 1.1 dB to 3.1 dB high, because the loading that it averages over each period grows with fclk.

| corner | HR3 (dB) | 3·fclk to itself (dB) | to fclk (dB) | HR5 (dB) | 5·fclk to itself (dB) | to fclk (dB) | empty bins, 3·fclk and 5·fclk runs (dB) | predicted HR3, HR5 (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 61.8 | −60.7 | −54.7 | 58.8 | −69.4 | −50.6 | −81.1, −84.9 | 73.6, 83.7 |
| ss_hot | 57.2 | −59.0 | −52.8 | 57.9 | −69.0 | −52.5 | −76.3, −79.5 | 73.4, 84.8 |
| ff_cold | 72.1 | −63.5 | −64.3 | 68.7 | −69.6 | −59.3 | −88.4, −94.4 | 74.7, 83.0 |
| sf | 61.7 | −62.6 | −54.5 | 60.5 | −71.6 | −52.5 | −80.5, −84.2 | 73.7, 83.6 |
| fs | 64.9 | −60.4 | −59.2 | 68.8 | −69.2 | −63.0 | −81.2, −85.7 | 73.2, 83.7 |

`hr3`, `hr5` (30 dB) and the project's `hr3_design` and `hr5_design` (40 dB) hold at every corner, the least 57.2 dB for HR3 and 57.9 dB for HR5, both at ss_hot. Where the transfer to fclk is the larger, which is at four corners for HR3 and at every corner for HR5, the figure is the numerical floor of DR-34 rather than the filter's, and the filter's own rejection lies above it. The offsets' spur reads under −226 dBc at every corner, because the schematic is symmetric. In the ten mismatch samples at tt HR3 reads 47.4 dB to 60.3 dB and HR5 47.4 dB to 65.7 dB, over the 26 dB stretch rows, and there the transfer to fclk is real (−38 dB to −58 dB) and sets both figures in every sample. The spur read −23.2 dBc to +6.1 dBc in those samples.

| corner | bandwidth (MHz) | predicted (MHz) | error (%) | attenuation at 50 MHz (dB) | predicted (dB) |
|---|---|---|---|---|---|
| tt | 8.16 | 7.99 | 2.08 | 34.93 | 34.87 |
| ss_hot | 6.36 | 6.27 | 1.37 | 39.05 | 39.03 |
| ff_cold | 10.64 | 10.49 | 1.40 | 30.29 | 30.24 |
| sf | 8.19 | 7.99 | 2.39 | 34.83 | 34.84 |
| fs | 8.12 | 7.99 | 1.67 | 35.10 | 34.92 |

`bandwidth` (4 to 12 MHz) and `bandwidth_prediction` (at most 20%) hold at every corner, and so does the stretch row on the attenuation at 50 MHz, at least 30.29 dB at ff_cold. About 1% of each error is the interpolation's own, which reads the model's response high by 0.6% to 1.05% except at ss_hot.

## Faults

| fault | patch | must fail | result on the schematic |
|---|---|---|---|
| `weight_half` | 24 resistor units a side in each side branch in place of 17, a weight of 0.505 | `spec:hr3` (30 dB) | not caught: 31.1 dB to 32.6 dB, 31.1 dB at ff_cold |
| `weight_half_design` | the same patch | `spec:hr3_design` (40 dB) | caught: the same figures, every corner under 40 dB |
| `rf_half` | 4 RF segments in place of 8, CF unchanged | `spec:bandwidth` (4 to 12 MHz) | caught: 9.56 MHz to 16.2 MHz, over 12 MHz at four corners (16.2 MHz at ff_cold) |

`tests/test_faults.py` holds that the `rf_half` patch halves RF·CF exactly at three corners with CF unchanged, that `weight_half` sets the side weight to 0.50 within 3%, and that the model's HR3 of that filter is under 35 dB. It also holds the refusal of `atalaya size npath` at the rejection row. With 24 side units and RF and CF sized again the model gives 30.03 dB at ff_cold and the sizing is kept, and with 25 units it refuses, naming HR3 of 29.89 dB at tt against the 30 dB row.

## Second simulations

Each kind of figure that these testbenches report was compared once with a hand calculation or a second simulation.

| figure | compared with | result |
|---|---|---|
| gain, transfers, HR3, HR5 | synthetic waveforms of known tones through each post script (`tests/test_gain_post.py`, `tests/test_harmonics_post.py`) | within 0.01 dB; a factor of 2 moves each by 6.02 dB, and a swapped sign moves nothing |
| bandwidth, attenuation | a single-pole response of known edges through the sweep post script (`tests/test_sweep_post.py`), and the periodic model's own response at the five corners through the same interpolation | within 1.5% of the known bandwidth, except the 2.4% of one case kept as a listed miss; 0.3% to 1.05% from the model's exact bandwidth |
| settled check | a known exponential settling through `remaining()` and the gain post script (`tests/test_tones.py`, `tests/test_gain_post.py`) | within 1% of the true distance for one decaying term; the listed misses above for two terms and for slow decay |
| shared sweep run | one run a tone, on mismatch sample 7 at tt (`python3 -m atalaya.tone_study images --seed 7`, table below) | within 0.015 dB at every offset but fclk, where it is 0.054 dB |
| `cpu_s` | the user time of the same ngspice process (`/usr/bin/time`) on one gain run at tt | 71.25 s against 71.56 s |

The shared sweep run against one run a tone, on mismatch sample 7 at tt, where the images are real:

| offset (MHz) | shared (dB) | alone (dB) | difference (dB) | image, alone (dBc) |
|---|---|---|---|---|
| +0 | 2.633 | 2.579 | +0.0539 | 0.0 |
| +2 | 8.312 | 8.305 | +0.0077 | −44.9 |
| −4 | 6.742 | 6.736 | +0.0069 | −39.1 |
| +6 | 3.502 | 3.499 | +0.0027 | −40.8 |
| −8 | 1.836 | 1.824 | +0.0115 | −43.0 |
| +10 | −1.386 | −1.384 | −0.0019 | −41.2 |
| −12 | −2.686 | −2.692 | +0.0052 | −46.5 |
| +50 | −25.564 | −25.578 | +0.0140 | −48.3 |

Every offset that carries only its own tone agrees within 0.015 dB, under the 0.05 dB asked. The fclk bin misses by 0.004 dB. On this sample the offsets' spur lies on that bin (DR-35), so the fclk point reads 2.6 dB rather than about 9.3 dB in both runs, and the difference is that of tone and spur together. The sweep bench does not yet take the spur off, which is listed in `signoff/pending`. Note that the image column of +0 is the tone's own bin.

## CPU

The table gives ngspice's analysis time of every testbench run of the `signoff run` that `.ci/run` made on a clean clone of commit 9dfe850 on this 8-core machine, from `python3 -m atalaya.tone_study cpu`. The runs shared the cores, eight at a time, so each run is slower than it would be alone (one gain run at tt and 300 MHz of the earlier 367 ns form took 48 s alone and 71 s beside six others).

| testbench | runs | CPU a run (s) | sum (s) |
|---|---|---|---|
| `gain` at 100 MHz | 5 | 28 to 38 | 167 |
| `gain` at 300 MHz | 5 | 58 to 72 | 318 |
| `gain` at 500 MHz | 5 | 91 to 145 | 538 |
| `harmonics` at the corners | 5 | 139 to 158 | 725 |
| `harmonics`, mismatch samples at tt | 10 | 143 to 175 | 1586 |
| `sweep` | 5 | 116 to 142 | 628 |
| `core_startup` | 5 | 58 to 74 | 322 |
| `core_supply` | 5 | 5 to 8 | 34 |
| `ota` | 5 | 1 | 6 |
| fault `weight_half` (`harmonics`) | 5 | | 664 |
| fault `weight_half_design` (`harmonics`) | 5 | | 690 |
| fault `rf_half` (`sweep`) | 5 | | 532 |
| fault `no_startup` (`core_startup`) | 5 | | 246 |

The testbench runs took 4325 s and the fault runs 2133 s, 107.6 minutes together. `make check` printed 109.8 minutes of user time and 0.8 minutes of system time for the whole `signoff run`, against the 75 core-minutes that a 2-core CI machine allows (DR-30). The budget is therefore missed by about 36 core-minutes, and this is listed in `signoff/pending`. The harmonics testbench is more than half of it, because it runs four transients at each of 25 points (5 corners, 10 mismatch samples and the 10 corners of its two faults). The levers that are left are the warm start of each tone from its periodic state, which needs the model to carry the drivers' delay, and a single transient that carries the settled state from one tone to the next.

## Benchmark

`make bench-size` runs the command once the tables exist and prints its time. It took about 23 s on this machine, most of it in the search over the second pole.


