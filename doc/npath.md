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

The `gain` testbench drives the filter's `ph0` to `ph7` with ideal 50% phases, each delayed by k·T/8, through the transistor-level drivers. The source is 100 Ω differential through 10 pF a pin, and each output pin carries 50 fF. The run starts with the pins at VCM, settles for 300 ns (six RF·CF at ss_hot), and records 20 clock periods. `benches/post/gain.py` takes the differential output over the differential pin voltage at fclk by the exact Fourier integral over that window, and voids the run when the two halves of the window differ by more than 0.05 dB.

The table gives `signoff run signoff/npath300.toml` on the schematic at commit 06a936e beside the predictions of `atalaya size npath` on the same commit, in dB.

| corner | 100 MHz, predicted | simulated | 300 MHz, predicted | simulated | 500 MHz, predicted | simulated |
|---|---|---|---|---|---|---|
| tt | 10.77 | 10.83 | 10.00 | 9.31 | 9.08 | 7.19 |
| ss_hot | 10.52 | 10.40 | 9.51 | 8.44 | 8.23 | 5.09 |
| ff_cold | 11.05 | 11.09 | 10.48 | 9.99 | 9.86 | 8.77 |
| sf | 10.79 | 10.74 | 10.09 | 9.45 | 9.29 | 7.74 |
| fs | 10.70 | 10.72 | 9.82 | 9.01 | 8.75 | 6.07 |

The rows `gain` (at least 8 dB) and `gain_prediction` (at most 1.5 dB) hold on the schematic at every corner, the least gain 8.44 dB at ss_hot and 300 MHz and the largest error 1.07 dB there. They stay pending until the filter is drawn. The stretch row on the gain at 500 MHz is missed at four corners (5.09 dB at ss_hot), where the model is 1.1 dB to 3.1 dB high, because the loading that it averages over each period grows with fclk.

One tone of this testbench at tt and 300 MHz takes 48 s of CPU on the schematic (300 ns of settling and 20 periods at 80 steps a period), over the 30 s a tone that the CI budget allows for the extracted filter. The short form must therefore take fewer steps or a shorter settling once the filter is extracted.

## Benchmark

`make bench-size` runs the command once the tables exist and prints its time. It took about 23 s on this machine, most of it in the search over the second pole.

Note that with both side weights at 1/2, the fault that `weight_half` will plant, the model gives HR3 of 29.8 dB to 30.7 dB over the locked corners, at the 30 dB limit. That fault may therefore fail the `hr3` row at ff_cold alone, which is listed in `signoff/pending` until the filter can show it.
