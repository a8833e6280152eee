# N-path part

npath300 down-converts its input in four differential paths, filters each path in an OTA with RF‖CF feedback, and up-converts the four paths onto one output. `atalaya size npath --fclk 300e6 --gain 10 --bw 8e6` sizes that part from the gm/ID tables and the OTA that `atalaya size ota` has sized, and predicts the filter's figures at every locked corner from the tool's own periodic model. It writes the sizes into the `[npath]` table of `designs/npath300/design.toml` and the predictions under `npath` in `designs/npath300/predictions.json`. The filter is drawn on the schematic only so far, and its testbenches below measure it there.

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
| up-conversion pair and clock driver | the driver chain first, then the pair's width from 2.5 µm to 20 µm with that chain, each for the most gain at fclk at the slowest corner in the model with the floorplan's wiring, a larger choice taken only for 0.05 dB more; the chains are 2, 4 or 6 inverters from 1 µm NMOS and 2 µm PMOS, tapered evenly or with the last stage driving 1 or 2 times its own gate capacitance | 7.5 µm in 3 fingers, each device of the pair; 4 inverters, the last driving its own gate capacitance |
| weight resistors | identical res_high_po units, 12 in each side of the weight-1 branch and 17 in a side of a weight-1/√2 branch (0.17% from √2), with the typical Ron subtracted | 1.41 µm × 2.29 µm units |
| second pole | a MIM at each weight resistor's midpoint, the highest of 20, 17, 15, 13 and 11 MHz that gives 30 dB at 50 MHz from fclk at every corner with the bandwidth inside 4 to 12 MHz | 11 MHz |
| RF, CF | stepped until the model gives the requested gain and bandwidth at tt | 8 segments of 0.35 µm × 4.1 µm, and a 21.3 µm MIM |
| clock driver load | the gates of two weight-1 switches, four side switches and four up-conversion devices a phase, and the phase line | 276 fF, stages of 1, 3.47, 12.0 and 41.6 µm NMOS (taper 3.47) |
| floorplan wiring | the metal 3 (0.3 µm) that each output net and each phase line may take, at 85.7 aF/µm from Magic's extraction rules of the kit; the layout must meet these lengths | 400 µm (34.3 fF) an output net, 600 µm (51.4 fF) a phase line |

The plan asked the up-conversion pair to settle each output pin to 1% within its T/8 window at VCM + 0.15 V. A pair wide enough for that loads the pins with the gates of eight devices, and the first transistor-level filter, with pairs of 60 µm sized by that rule, gave 3.5 dB at tt against 10 dB predicted. The pair is therefore sized for gain, together with the driver whose edges open and close its window (see "Switch edges" below). The 7.5 µm pairs settle a pin with a time constant of up to 285 ps at VCM + 0.15 V, against 90 ps for 1% in T/8, which is listed in `signoff/pending`. The drivers of four inverters draw their current from vddd, which the supply row leaves out.

The second pole sits after the commutating switches, where the signal is at baseband, so the loop does not suppress it and it also filters the ripple at 2·fclk and 4·fclk that a 3·fclk tone leaves (design review DR-4 and DR-19). The side branches scale the midpoint capacitor by 1/√2, so every branch has the same pole.

The command refuses a bandwidth outside the specification's 4 to 12 MHz and a gain under its 8 dB, and it refuses a sizing that misses a binding row at any corner in its own prediction. In each case it names the constraint and writes nothing.

## Periodic model

`atalaya/lptv.py` solves a linear network whose switches change state at the starts of its intervals, which by default are the eight equal steps of a clock period. In each interval the network is a fixed linear system, so the tool takes its exact transition over the interval with a matrix exponential. A switch can hold its own conductance in each interval, and a capacitor its own value, in which case its charge rather than its voltage carries over into the next interval. The periodic steady state for a tone e^(jωt) then follows from one linear solve over the period, and the amplitude of every output harmonic at ω + n·ω_clock comes from integrals over each step in closed form, without sampling. A waveform with steps therefore gives its small harmonics exactly.

`atalaya/npath.py` builds the filter in that form: the 100 Ω differential source through 10 pF a pin, the pin junctions of the 24 down-conversion switches a pin, the twelve branches with their switch resistance, resistor halves and midpoint capacitors, RF‖CF, each OTA as a transconductor with its output resistance, output capacitance, input capacitance and one further pole, the up-conversion pairs, and 50 fF with the pairs' junctions on each output pin. The OTA macromodel is fitted at each corner to the OTA's own half circuit (the model of `doc/ota.md`, with its capacitance matrix and the drawn OTA's wiring). The half circuit is solved bare and with a probe load, which gives its Norton transconductance and output admittance. gm and the output resistance are their values at 1 kHz, the further pole gives the transconductance's phase at the clock frequency, and the output capacitance is the admittance's capacitance there, where the path's loop crosses over. Each gain is predicted with the macromodel fitted at its own clock. Until commit 891e9a0 the macromodel took the pair's gm, the DC gain, the output capacitance without the cascode couplings and a pole from the predicted phase margin, which put its UGB at 1 pF 10% to 16% above the half circuit's and left out about 150 fF of output capacitance. The gain is the differential output over the differential pin voltage at the tone's own frequency, as the gain testbench will take it (DR-3).

### Switch edges

Once the design holds its drivers and its floorplan, every switch is the drawn device rather than an ideal switch (`atalaya/edges.py`).

1. The driver's edges come from the tables. Each inverter's output is integrated from the NMOS and PMOS drain currents at their gate and drain voltages, into the next stage's gate capacitance, its own drain junctions and its gate-drain overlap, which couples its input to its output. The last stage drives the gates of its phase (two weight-1 switches, four side switches and four up-conversion devices) at the capacitance each gate has at its voltage, so that a gate adds its channel only once the switch turns on, and the phase line's wiring. The input is the testbenches' ideal phase, which turns in T/200. The delay of the drivers is therefore in the model, and so is the uneven duty that a slower rising edge gives.
2. The period is cut into intervals. Around each of the eight moments where the phases turn, the span in which any switch's conductance is between 2% and 98% of its swing is cut into four equal intervals, and the rest of each eighth is one interval, 41 intervals in all.
3. In each interval a switch holds its mean channel conductance at zero drain-source voltage with its source at VCM, and each terminal its junction, its gate overlap and its half of the channel's capacitance, with the charge kept from one interval to the next. The channel's charge then leaves each terminal as the gate falls, as it does in the device.
4. An up-conversion pair is two devices about a middle node. Each device's whole channel is drawn at its outer terminal (the OTA output for the first, the output pin for the second), and the middle node keeps only the two devices' capacitance when off. The gate edges take 200 ps to 300 ps, against a few picoseconds for a device's own time constant, so a channel fills from and empties into whichever side a conducting path holds. The middle node floats between the two windows of a pair, and the charge that it carries from one window to the next then stays as small as in the transistor pair (see "The up-conversion pair" below).

Four intervals an edge give the gain within 0.1 dB of 24 at tt at 300 MHz and 500 MHz, and the model with them stays at the size command's former speed. `tests/test_edges.py` holds the driver's crossings at 10%, 50% and 90% of vdd within 15% of an ngspice run of the emitted driver into the same gates at tt, and the whole network with its staircases and its charge-keeping capacitors within 0.1 dB of an ngspice transient of the same network (`lptv.deck`, in which each such capacitor keeps its charge on an auxiliary node).

### Views

The model knows two views of the filter. The layout view, which the sizing holds to the rows, carries the devices' junctions, the OTA's drawn wiring (`designs/npath300/ota_wiring.toml`) and the floorplan's wiring, as the extracted filter will. The schematic view leaves them out, as the emitted schematics do (their devices carry no junction areas, DR-37). `predictions.json` holds the layout view under `npath` and the gains and band of the schematic view under `npath_schematic`. The filter is drawn as a schematic only, so the `gain` and `sweep` testbenches compare with the schematic view (their post scripts take `--schematic` in `signoff/npath300.toml`), and they must move to the layout view with the filter's layout.

## Predictions

Made by `atalaya size npath --fclk 300e6 --gain 10 --bw 8e6` on commit b9e2bd5, in the layout view, which counts 400 µm of output net and 600 µm of phase line.

| corner | T0 | gain at 100 MHz (dB) | at 300 MHz | at 500 MHz | bandwidth (MHz) | attenuation at 50 MHz (dB) | HR3 (dB) | HR5 (dB) | \|Zout·Y\| | loop gain at 2·fclk | at 4·fclk |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 11.47 | 12.18 | 10.00 | 7.69 | 7.93 | 34.96 | 76.40 | 87.78 | 0.26 | 0.38 | 0.12 |
| ss_hot | 12.18 | 11.75 | 8.92 | 5.78 | 6.22 | 39.04 | 75.28 | 84.51 | 0.28 | 0.30 | 0.09 |
| ff_cold | 11.25 | 12.62 | 10.90 | 9.42 | 10.39 | 30.44 | 75.72 | 86.14 | 0.22 | 0.52 | 0.18 |
| sf | 11.23 | 12.25 | 10.25 | 8.25 | 7.96 | 34.89 | 75.83 | 87.67 | 0.26 | 0.38 | 0.12 |
| fs | 11.41 | 12.04 | 9.60 | 6.95 | 7.91 | 35.04 | 74.86 | 83.40 | 0.27 | 0.36 | 0.12 |

The schematic view of the same design, which its testbenches compare with while the filter is drawn as a schematic only:

| corner | gain at 100 MHz (dB) | at 300 MHz | at 500 MHz | bandwidth (MHz) | attenuation at 50 MHz (dB) |
|---|---|---|---|---|---|
| tt | 12.53 | 11.10 | 9.59 | 7.84 | 35.01 |
| ss_hot | 12.22 | 10.45 | 8.43 | 6.14 | 39.14 |
| ff_cold | 12.85 | 11.64 | 10.52 | 10.32 | 30.33 |
| sf | 12.53 | 11.13 | 9.71 | 7.87 | 34.91 |
| fs | 12.46 | 10.96 | 9.28 | 7.81 | 35.08 |

Every binding row of the specification holds in the layout view, the least gain 8.92 dB at ss_hot and 300 MHz. The stretch row on the gain at 500 MHz is met in the schematic view at every corner but not in the layout view, where the wiring and junctions leave 5.78 dB at ss_hot. HR3 and HR5 are those of a filter without mismatch or skew, so they show only how well the weights and the windows work. |Zout·Y| is 0.22 to 0.28, over the plan's 0.15, because the 34 fF of output net is now counted. Against the predictions of commit ce68c07, the model with the drivers' edges and the wiring asked for RF segments of 4.1 µm where 3.01 µm served before, which lifts the gain at 100 MHz by about 1.4 dB.

The predictions hold the gain at the design's own fclk and at every clock of a row of the gain testbench in the locked limits, each under `gain_<MHz>_db` with the clock written as Python's `f"{fclk / 1e6:g}"` (`gain_300_db`, `gain_137.5_db`), each with the macromodel fitted at that clock. The gain post script takes the key of the clock that its run logged, and it prints `gain_db` and then fails, naming the clock and the clocks that the file holds, where the file has no gain for that clock. In a copy of the project on the working tree of commit b9e2bd5, `atalaya size npath --fclk 200e6 --gain 10 --bw 8e6` was refused, because the row `gain` also runs at 300 MHz, where that design would give 7.77 dB at ss_hot. `--gain 12` was sized and emitted, and `signoff sim signoff/npath300.toml gain --corner tt --schematic --samples 0 --at fclk=200e6` gave 12.72 dB, within 0.001 dB of its prediction. The same run at 250 MHz failed with the post script's message, naming 250 MHz and the clocks 100, 200, 300 and 500 MHz that the file holds. `atalaya size npath` refuses a clock that is no whole multiple of 2 MHz, the grid of the sweep testbench's tones, and the supply testbench takes the whole fraction of fclk nearest 3 MHz as its ripple offset.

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

## Substitution study

Until commit 87e84f8 the periodic model took every switch as ideal in its eighths of the period, and it predicted more gain at high clock frequencies than the schematic gave, 0.72 dB more at 300 MHz and 1.94 dB more at 500 MHz at tt. The substitution study finds which part of the filter causes the difference. It runs the gain testbench on the schematic netlist with one group of cells at a time replaced by what the model assumes for it, and it compares each gain with the model's.

    python3 -m atalaya.study substitution

The command runs at tt at 300 MHz and 500 MHz by default. You can choose other corners with `--corners`, other clocks with `--clocks` and a subset of the cases with `--cases` (numbers or names). Each run has its own folder under `build/substitution/`, and at most three runs go at once, each on one thread. The gain, its settling bound and the CPU seconds are taken by the gain post script's own functions, so a case is measured exactly as the testbench is. A case whose run fails, does not settle within 0.05 dB or leaves a file missing is printed as failed with its reason, and the command then exits with status 1.

| case | what replaces the schematic's cells |
|---|---|
| 1 | nothing, the schematic as it is |
| 2 | each driver is a unity buffer, and the phase sources carry the driver's own 10–90% edges (as linear ramps) and its two 50% delays, measured on case 1 at the same clock |
| 3 | as case 2 with 1 ps edges |
| 4 | the four NMOS switches of `branch` and `branch_side` are ideal switches (`ron` and `ron_side` of the model), closed above vdd/2 on the same gate lines |
| 5 | the eight NMOS of `path` are ideal switches of `ron_up`/2 each |
| 6 | the OTA is the model's macromodel at the clock, its output common mode held at VCM through rout |
| 7 | cases 3 to 6 together |
| 8 | as case 3 with one delay for both edges, the mean of the two, so that every phase is high for exactly half the period |
| 9 | cases 8 and 4 to 6 together |

Every ideal switch carries the model's terminal capacitance on the terminal that the model loads (the pins, the path outputs and the output pins) and the mean of its device's on and off gate capacitance on its gate line, so that a real driver keeps about its load. Before cases 6 and 7 run, a short AC run at 1 kHz drives the transistor OTA and the macromodel side by side. Both lift `outp` with `inp`, the OTA by 330.5 and the macromodel by 328.0 V/V on `outp` over the differential input, which is gm·rout/2 of the macromodel.

### Results

The table was made on the design of commit 87e84f8 (5 µm pairs, drivers of two inverters). The model column is that commit's model, with every switch ideal, because the design file held no floorplan then. A later run shows the figure of whatever model and design the tree then holds.

| case | fclk (MHz) | simulated gain (dB) | settling bound (dB) | model gain (dB) | model minus simulation (dB) | CPU (s) |
|---|---|---|---|---|---|---|
| 1 | 300 | 9.278 | 0.0018 | 9.998 | +0.720 | 61 |
| 1 | 500 | 7.164 | 0.0007 | 9.104 | +1.940 | 93 |
| 2 | 300 | 9.335 | 0.0016 | 9.998 | +0.663 | 53 |
| 2 | 500 | 7.493 | 0.0020 | 9.104 | +1.611 | 88 |
| 3 | 300 | 9.002 | 0.0016 | 9.998 | +0.996 | 101 |
| 3 | 500 | 7.462 | 0.0004 | 9.104 | +1.642 | 147 |
| 4 | 300 | 9.176 | 0.0015 | 9.998 | +0.822 | 65 |
| 4 | 500 | 6.342 | 0.0074 | 9.104 | +2.762 | 91 |
| 5 | 300 | 9.935 | 0.0017 | 9.998 | +0.063 | 63 |
| 5 | 500 | 9.155 | 0.0019 | 9.104 | −0.051 | 100 |
| 6 | 300 | 9.311 | 0.0016 | 9.998 | +0.687 | 23 |
| 6 | 500 | 7.129 | 0.0007 | 9.104 | +1.975 | 45 |
| 7 | 300 | 9.815 | 0.0016 | 9.998 | +0.183 | 15 |
| 7 | 500 | 8.886 | 0.0021 | 9.104 | +0.218 | 26 |
| 8 | 300 | 8.900 | 0.0015 | 9.998 | +1.098 | 65 |
| 8 | 500 | 7.234 | 0.0008 | 9.104 | +1.870 | 88 |
| 9 | 300 | 10.003 | 0.0019 | 9.998 | −0.005 | 11 |
| 9 | 500 | 9.110 | 0.0014 | 9.104 | −0.006 | 12 |

The drivers of the schematic (case 1) are slow and uneven. The phase line of ph0 rises in 257 ps (10–90%) at 300 MHz and falls in 166 ps, and it rises 258 ps and falls 374 ps after its phase. At 500 MHz the figures are 251 ps, 163 ps, 256 ps and 372 ps. Every phase line is therefore high for half the period plus 115 ps at its 50% level, a duty of 53.5% at 300 MHz and 55.8% at 500 MHz.

The up-conversion pairs cause the model's error. Case 5, which replaces them alone, leaves 0.06 dB at 300 MHz and −0.05 dB at 500 MHz of the 0.72 dB and 1.94 dB that the baseline shows, and no other group closes more than 0.33 dB. Case 9, with every group replaced and one delay for both edges, lands within 0.006 dB of the model at both clocks, so the rest of the model's network agrees with the schematic.

The pairs' loss is not their resistance. In an operating point run outside the study, one device of the pair gave 745 Ω at vgs = 1.0 V and vsb = 0.5 V, against 716 Ω in the model's tables, and a model with that resistance gives 0.03 dB and 0.06 dB less. Nor is it the drivers' edge time as such. Sharp edges with the transistor switches (cases 3 and 8) lower the gain by up to 0.38 dB at 300 MHz and raise it by at most 0.30 dB at 500 MHz, which leaves 1.0 dB to 1.9 dB of the error, so faster drivers alone will not close the gap. What the model lacks is how the transistor pair conducts while its gates move, and the study does not separate the slow top of the gate waveform from the channel charge at turn-off. Note that the linear ramps of case 2 reproduce the baseline within 0.06 dB at 300 MHz but only within 0.33 dB at 500 MHz, because the real phase line takes about 300 ps more after its 90% point to come within 10 mV of vddd, and the pair's conduction depends on that top.

The drivers' uneven delays cost the ideal switches gain, because they turn at vdd/2, where the phase lines of a branch's straight and crossed switches, and of adjacent up-conversion windows, overlap by 115 ps. Case 7 against case 9 puts that cost at 0.18 dB at 300 MHz and 0.22 dB at 500 MHz. Case 4 loses 0.10 dB and 0.82 dB against the baseline. Its ideal switches see the same overlap, and its drivers also moved (a rising delay of 292 ps and a fall of 198 ps at 300 MHz), because a fixed gate capacitance is not the load of a real gate. These two causes were not separated.

The study took 7.2 minutes on this 8-core machine beside other work, and its runs 1147 s of ngspice analysis time in all.

### Not run

Only tt was run, at 300 MHz and 500 MHz, on the design of commit 87e84f8. The study was not run at 100 MHz, at the other corners, on an extracted netlist or on the resized design. Case 4 with its drivers held to the baseline's timing was not run. The mechanism inside the pair is taken up below.

## The up-conversion pair

`python3 -m atalaya.pair_study` runs the drawn drivers and up-conversion pairs alone at tt on the emitted driver netlist. Every OTA output is a source at VCM, path 0's two outputs 10 mV either side of it, each phase line also carries the gates of its down-conversion and side switches, and each output pin 50 fF. The output at fclk over the differential input is taken by the exact Fourier integral over 20 periods after 40. The same circuit is then solved in the periodic model's schematic view, with the pair drawn three ways:

| variant | the pair in the model |
|---|---|
| outer | each channel whole at its outer terminal, the middle node with the devices' capacitance when off (the model) |
| halves | each channel in halves at both of its terminals, as for a down-conversion switch |
| lumped | both devices as one conductance in series, with no middle node |

The table gives the study on the resized design of this issue (7.5 µm pairs, drivers of four inverters), in dB of the output at fclk over the differential input, with the phases of the model against those of the transistor pairs.

| fclk (MHz) | transistor pairs (dB) | phase (deg) | outer (dB) | outer minus transistor (dB) | phase (deg) | halves (dB) | halves minus transistor (dB) | phase (deg) | lumped (dB) | lumped minus transistor (dB) | phase (deg) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 100 | -6.22 | -47.3 | -6.35 | -0.13 | +3.5 | -6.43 | -0.22 | +3.7 | -6.27 | -0.05 | +4.6 |
| 300 | -6.68 | -93.7 | -6.76 | -0.09 | +9.9 | -7.08 | -0.40 | +10.7 | -6.41 | +0.27 | +13.6 |
| 500 | -7.42 | -139.3 | -7.46 | -0.04 | +14.3 | -8.02 | -0.60 | +16.0 | -6.70 | +0.72 | +20.7 |
outer: each channel whole at its outer terminal, the middle node with the devices' capacitance when off (the model)
halves: each channel in halves at both of its terminals, as for a down-conversion switch
lumped: both devices as one conductance in series, with no middle node

The model's pair stays within 0.13 dB of the transistor pairs at the three clocks. Its phase leads by 3.5° to 14°, about 80 ps to 100 ps, which is the model's drivers being about 10% faster than the emitted ones (`tests/test_edges.py`).

The same comparison was first made on the design of commit 87e84f8 (5 µm pairs, drivers of two inverters), with scripts outside the tree that are not kept. There the halves variant agreed with the transistor pairs within 0.01 dB at 300 MHz when 1 ps edges replaced the drivers, so the devices' capacitance was right, but with the drivers' own edges it read the output 0.8 dB low at 300 MHz and 2.0 dB low at 500 MHz. The transistor pair's middle node fell to about −0.12 V while both devices were off, pulled down by the gate edges and the channel's charge, and it kept only about half of the OTA output's signal there (±4.6 mV to ±5.1 mV on the middle nodes from ±10 mV on path 0). A model that followed the middle node's own large-signal voltage through the period, and took each device's conductance and capacitance along it, was still 0.6 dB to 0.8 dB low at 300 MHz and took several seconds a corner, so it was dropped. Drawing each channel at the side that conducts had the least error of the variants, and it erred low, on the side where a sizing keeps its promise.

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

### Supply rejection

The `psrr` testbench puts a 10 mV ripple on one supply at a time, vdda (the OTAs and the bias cell) or vddd (the clock drivers), and reads what reaches the output in the band. The ripple sits at an offset of 3 MHz, either at 3 MHz itself or at fclk + 3 MHz, and the in-band bins are fclk ± 3 MHz. The offset lies inside the narrowest band of the five corners (6.36 MHz at ss_hot). The six runs share one deck (`alterparam` and `reset`), and each ends with `rusage time`.

| run | input | settling | window |
|---|---|---|---|
| `tone` | a tone at fclk, 10 mV | 150 ns | 12 clock periods |
| `quiet` | neither tone nor ripple | 100 ns | 110 clock periods |
| `vdda_baseband`, `vddd_baseband` | ripple at 3 MHz on that supply | 100 ns | 110 clock periods |
| `vdda_clock`, `vddd_clock` | ripple at fclk + 3 MHz on that supply | 100 ns | 110 clock periods |

The ripple window is one period of the offset (100 clock periods) and two shifts of 5 clock periods, so the settled check takes three coherent windows as the sweep does. The output of the `quiet` run over the same span is taken off every other run before a transfer is formed, as the harmonics testbench does with its run without a tone. On a mismatch sample the offsets' spur at fclk drifts slowly, and without this step its skirt read −59 dB to −64 dB of the ripple 6 MHz and 9 MHz from fclk. The vddd figure of mismatch sample 7 was then void, because the settling could lower it by 2.4 dB. With the `quiet` run taken off, the empty bins of the same sample fell to −85.6 dB to −92.7 dB.

| figure | meaning |
|---|---|
| `psrr_vdda_db`, `psrr_vddd_db` | gain at fclk over the largest transfer of that supply's ripple to the differential output, over both of its runs and both in-band bins |
| `vdda_cm_db`, `vddd_cm_db` | the largest transfer of that supply's ripple to the output common mode, (outp + outn)/2, on the same bins, in dB of V/V |
| `psrr_vdda_floor_db`, `psrr_vddd_floor_db` | the largest differential level, over the ripple, on the bins from fclk + 9 MHz to 2·fclk − 9 MHz, which hold no product of the ripple and fclk of first or second order |
| `cpu_s` | analysis seconds of the six runs |

The rows `psrr_vdda` and `psrr_vddd` are stretch rows of the project at 40 dB, so the figures are printed at every corner and gate nothing. The post script refuses a run whose supply does not carry the logged ripple within 5% in every window, and a run in which a supply without ripple moves by more than 1% of it. A figure is void, and the script exits non-zero, when the settling left may lower it by more than 0.5 dB, with the gain lowered and every transfer raised by its bound. A transfer within 20 dB of its run's empty bins is the numerical floor rather than the filter's, and the report says so. Its windows scatter as the floor does, so only the gain's settling is judged for it.

`tests/test_psrr_post.py` keeps two listed misses, a transfer rising and one falling with a time constant of 30 ns in windows of 20 clock periods shifted by 3, where the settled check reads the settling left about 10% low. The testbench's shifts of 5 clock periods in windows of 100 leave that error smaller, but it has not been measured. The ripple runs settle for 100 ns. On mismatch sample 7 the settling bounds were 0.19 dB for vdda and 0.16 dB for vddd, and a run with 150 ns moved the two figures by 0.07 dB and 0.02 dB.

#### Figures on the schematic

The table gives `signoff sim signoff/npath300.toml psrr --corner C --schematic` at each locked corner, each in a folder of its own, on the working tree of commit cf6609b with this testbench added.

| corner | gain at fclk (dB) | `psrr_vdda_db` | `psrr_vddd_db` | empty bins, vdda and vddd (dB) | `vdda_cm_db` | `vddd_cm_db` | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 9.19 | 234.5 | 234.8 | −229.2, −230.3 | −6.02 | −14.09 | 404 |
| ss_hot | 8.10 | 239.3 | 237.6 | −235.2, −229.7 | −5.41 | −12.48 | 380 |
| ff_cold | 9.96 | 241.4 | 240.9 | −230.5, −232.3 | −7.75 | −16.10 | 422 |
| sf | 9.33 | 236.8 | 236.6 | −230.6, −232.2 | −5.85 | −15.04 | 387 |
| fs | 8.89 | 233.1 | 238.1 | −233.3, −229.3 | −6.13 | −13.02 | 373 |

Both figures are floor-limited at every corner. The schematic is symmetric, so the ripple reaches the differential output only through rounding, at −224 dB to −231 dB, at most 9.1 dB over the empty bins. Read these figures as the numerical floor and never as the filter's rejection. The common-mode transfers are real. The largest is the ripple at fclk + 3 MHz passing straight to the output common mode at its own frequency, −5.4 dB to −7.8 dB from vdda and −12.5 dB to −16.1 dB from vddd. The gain's settling bound is 0.37 dB at ss_hot and at most 0.13 dB elsewhere.

#### Mismatch sample

`python3 -m atalaya.psrr_study --seed 7` runs the same deck on one mismatch sample at tt (device mismatch on, seed 7), where the differential figure is real, and runs the post script on it.

| figure | value |
|---|---|
| gain at fclk | 9.38 dB |
| `psrr_vdda_db` | 55.38 dB, from the 3 MHz ripple at fclk + 3 MHz (−46.00 dB), settling within 0.19 dB |
| `psrr_vddd_db` | 54.22 dB, from the 3 MHz ripple at fclk − 3 MHz (−44.84 dB), settling within 0.16 dB |
| `vdda_cm_db`, `vddd_cm_db` | −6.06 dB, −14.29 dB |
| `psrr_vdda_floor_db`, `psrr_vddd_floor_db` | −88.4 dB, −85.6 dB |
| `cpu_s` | 404 s (421 s in an earlier run of the same study) |

The ripple at 3 MHz sets both figures, because the paths' mismatch turns it into a differential baseband error that the output switches carry up to fclk ± 3 MHz. The ripple at fclk + 3 MHz reaches the differential output 17 dB to 21 dB lower.

#### Second simulation

The same study runs an AC analysis of the filter with the clocks held, on the same mismatch sample, with an AC ripple of 1 V on vdda at 3 MHz. Each of the eight intervals is held in turn, phase k high when (j − k) mod 8 is 0 to 3 for interval j. The node pair that both runs see is the OTA output of path 0 (`xdut.xpath0.op` and `xdut.xpath0.on`), which the study's copy of the deck writes in each run without a tone. The clocked transfer is that of the `vdda_baseband` run at 3 MHz with the `quiet` run taken off, as the mean of the three windows, which agree within 0.16 dB and 0.2°.

| state | differential (dB) | phase (°) | common mode (dB) | phase (°) |
|---|---|---|---|---|
| clocked transient | −39.88 | 152.5 | −7.15 | 21.1 |
| held, interval 0 | −37.37 | 158.4 | −7.12 | 21.1 |
| held, interval 1 | −37.41 | 167.2 | −7.13 | 21.5 |
| held, interval 2 | −37.12 | 166.3 | −7.13 | 21.5 |
| held, interval 3 | −36.92 | 158.0 | −7.13 | 21.5 |
| held, interval 4 | −37.36 | 158.4 | −7.12 | 21.1 |
| held, interval 5 | −37.40 | 167.2 | −7.13 | 21.5 |
| held, interval 6 | −37.12 | 166.3 | −7.13 | 21.5 |
| held, interval 7 | −36.91 | 158.0 | −7.13 | 21.5 |

The common mode agrees within 0.03 dB and 0.3°. The differential transfer reads 2.65 dB under the mean of the held intervals and 9.9° from it, so the comparison rules out a factor of 2 (6.02 dB) or a sign, but it misses the 2 dB and 30° that the study set beforehand, and the study exits with status 2. The held intervals spread by only 0.5 dB, so the difference is not the choice of interval. A held state leaves out what the switching adds, such as the charge that path 0 shares through the pins and the output pins with paths of other mismatch, but that cause has not been checked. Note that without the `quiet` run taken off, the clocked transfer read −37.99 dB and −176.3°, because the offsets' slow drift at path 0's OTA output, about 2 µV a clock period, leaks into the 3 MHz bin at −43 dB of the ripple.

#### CPU

The runs at the five corners went three at a time beside the study and other work on this 8-core machine, so each is slower than it would be alone.

| run | CPU a run (s) | CPU at five corners (s) |
|---|---|---|
| `tone` | 30 to 35 | 161 |
| `quiet` | 69 to 80 | 370 |
| ripple runs, four at each corner | 63 to 86 | 1435 |
| the whole testbench | 373 to 422 | 1966 |

The testbench therefore adds about 33 core-minutes to `signoff run` at the five corners, six transients a corner where the architecture's count of runs allows one to two, against the budget of 75 core-minutes that is already missed (DR-30).

## Loop testbench

The `loop` testbench measures the two loops of path 0 in the closed filter: the OTA's differential loop through RF‖CF and the branches, and its common-mode (CMFB) loop. The clocks are held as DC levels in one interval of the period, so every switch is static, and the filter is otherwise as in the tone testbenches (100 Ω source through 10 pF a pin, 50 fF on each output pin).

Both loops lie inside the `path` and `ota` cells, which the testbench takes as they are drawn, so it cannot break a wire to insert a probe. It injects AC currents instead, at two ports of each loop, and takes the return ratio of the amplifier between them:

| loop | port 1 | port 2 |
|---|---|---|
| OTA (differential) | virtual grounds `vgp`, `vgn` of path 0 | OTA outputs `op`, `on` |
| CMFB (common mode) | the CMFB sense node `sense` of path 0's OTA | the output common mode of `op` and `on` |

A differential port takes +1 A into its p node and −1 A into its n node and is read as the voltage difference. The common-mode output port takes 0.5 A into each node and is read as the mean. Two AC runs, one at each port, give the 2 × 2 impedance matrix, and its inverse Y the admittance matrix. The network between the ports is passive, so it is reciprocal, and Y21 − Y12 is what the amplifier adds. The return ratio of that transadmittance is T = −Y12·(Y21 − Y12)/(Y11·Y22 − Y12²), which is Bode's det(Y)/det(Y with the amplifier nulled) − 1. Any capacitance between the ports (for example the input devices' Cgd) is reciprocal and stays in the passive part. The post script `benches/post/loop.py` takes the unity crossing and the phase margin, 180° plus the phase unwrapped from 100 kHz, as straight lines in log frequency between the points (20 a decade from 100 kHz to 10 GHz). A loop that crosses unity no times or more than once voids its figures, and so does one whose phase at 100 kHz lies more than 45° from zero, which is no negative feedback loop.

Path 0 is probed in intervals 0 to 3. In interval 0 its up-conversion pair is on and drives the output pins, and in intervals 1 to 3 it is off, with the branches in three different states. Intervals 4 to 7 hold every switch of the path in its complement state, which are the mirror images of 0 to 3. The four paths are drawn alike, so one probed path stands for all of them. The testbench prints the crossing and margin of each loop in each interval, and the least margin of each loop as `ota_pm_deg` and `cmfb_pm_deg`, with its crossing (`ota_ugb_mhz`, `cmfb_ugb_mhz`) and the interval that gave it (`ota_pm_interval`, `cmfb_pm_interval`). Beside the OTA loop it prints the distance from the held-state prediction of `atalaya size npath` (`ota_pm_error_deg`, `ota_ugb_error_pct`). After the filter is drawn, the nets `vgp`, `vgn`, `op` and `on` of path 0 and `sense` of its OTA must be labelled in the layout, because the injections reach them by name.

### Figures on the schematic

The table gives `signoff sim signoff/npath300.toml loop --corner C --schematic` at each locked corner, on the working tree of commit cf6609b with this testbench added. Intervals 1, 2 and 3 gave the same figures to the printed digit at every corner, and intervals 4 to 7 gave those of 0 to 3 in a run of all eight intervals with the testbench's prototype.

| corner | OTA, pair on (interval 0) | OTA, pair off (intervals 1 to 3) | CMFB, interval 0 | CMFB, intervals 1 to 3 | `ota_pm_error_deg` | `ota_ugb_error_pct` | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 301.5 MHz, 91.71° | 354.5 MHz, 85.28° | 36.6 MHz, 82.59° | 40.5 MHz, 82.57° | 5.08 | 10.55 | 9 |
| ss_hot | 262.8 MHz, 89.67° | 303.9 MHz, 83.47° | 31.6 MHz, 86.09° | 34.9 MHz, 86.14° | 5.37 | 10.27 | 9 |
| ff_cold | 369.2 MHz, 93.81° | 442.5 MHz, 87.21° | 43.5 MHz, 78.37° | 48.3 MHz, 78.26° | 4.00 | 9.29 | 13 |
| sf | 297.0 MHz, 92.36° | 350.3 MHz, 86.13° | 32.9 MHz, 82.53° | 36.1 MHz, 82.59° | 3.27 | 8.13 | 16 |
| fs | 283.2 MHz, 92.44° | 332.1 MHz, 86.05° | 36.7 MHz, 84.39° | 40.8 MHz, 84.40° | 6.65 | 11.22 | 13 |

`loop_phase_margin` (at least 55°) holds at every corner, the least 83.47° at ss_hot with the pair off, and `cmfb_phase_margin` (at least 45°) holds with the least 78.26° at ff_cold. With the pair on, the OTA output also drives the output pin through two series switches, which lowers the crossing by 13% to 17% and adds about 6° of margin, so the pair-off intervals set the figure at every corner. The loop gain at 1 MHz is 20.5 dB at tt, against a T0 of 11.45 (21.2 dB) in the model, and it falls to a shelf of 10 dB to 12 dB from 10 MHz to 40 MHz, where CF takes over the feedback. The CMFB crosses over near 40 MHz, a seventh of fclk, so its held intervals differ by at most 0.11°.

### Prediction in the held state

`atalaya size npath` predicts the crossing and margin of the OTA loop in both held states and writes the state of least margin into the predictions (`loop_ugb_mhz`, `loop_pm_deg`, and `loop_pm_state`, 0 for the pair on and 1 for the pair off). The virtual ground sees the three branches as drawn into the pins, taken as AC ground, and the OTA's input capacitance. The OTA output sees RF‖CF, the OTA's own output admittance with the sense strings, and the up-conversion devices, each terminal with its junction and half of its gate capacitance, held on or off. With the pair on, the output drives the output pin (50 fF and the seven idle devices there) through both devices. The OTA is its own small-signal network at the corner rather than the periodic model's macromodel, solved bare and with a 1 pF probe load for its transconductance and output admittance over frequency. The macromodel puts the OTA's UGB at 1 pF 10% to 16% above the OTA's own prediction, because its output capacitance leaves out 100 fF to 180 fF that the network shows at the output, and the held loop crosses where that capacitance counts. This is listed in `signoff/pending`.

| corner | pair off, predicted | measured | error | pair on, predicted | measured | error |
|---|---|---|---|---|---|---|
| tt | 317.1 MHz, 90.4° | 354.5 MHz, 85.3° | −10.6%, +5.1° | 286.3 MHz, 93.5° | 301.5 MHz, 91.7° | −5.0%, +1.8° |
| ss_hot | 272.7 MHz, 88.8° | 303.9 MHz, 83.5° | −10.3%, +5.3° | 247.8 MHz, 92.1° | 262.8 MHz, 89.7° | −5.7%, +2.4° |
| ff_cold | 401.4 MHz, 91.2° | 442.5 MHz, 87.2° | −9.3%, +4.0° | 359.6 MHz, 94.4° | 369.2 MHz, 93.8° | −2.6%, +0.6° |
| sf | 321.8 MHz, 89.4° | 350.3 MHz, 86.1° | −8.1%, +3.3° | 291.0 MHz, 92.5° | 297.0 MHz, 92.4° | −2.0%, +0.1° |
| fs | 294.8 MHz, 92.7° | 332.0 MHz, 86.0° | −11.2%, +6.7° | 265.8 MHz, 95.8° | 283.2 MHz, 92.4° | −6.2%, +3.4° |

The model and the testbench agree that the pair-off state has the least margin at every corner. The crossing is predicted 2% to 11% low and the margin up to 6.7° high. The prediction counts the devices' junctions, while the emitted schematics give the kit's devices no junction areas, which the kit's models take as zero (design review DR-37), so the schematic crosses higher. The OTA's small-signal network also gives the OTA more margin than its schematic. The model separates the two states by 10% to 12% in crossing, where the testbench separates them by 16% to 20%, and no element of the model was found that accounts for the difference.

### The clocked filter

The OTA loop crosses over near fclk while its load switches at 2·fclk, so a held interval is an approximation (design review DR-32). At ss_hot and ff_cold the held figures were compared with the clocked filter by `python3 -m atalaya.loop_study clocked`. Thirteen differential current tones of 2 µA, from 160 MHz to 560 MHz on a 10 MHz grid, are injected into the same two ports in a clocked transient (150 ns of settling, a window of 100 ns). No tone lies within 20 MHz of a multiple of fclk and no tone's image at n·fclk − f lands on another tone, so each tone's bin holds its own response. A third run without tones is taken off both. The return ratio is then formed at each tone as in the testbench.

| corner | interval 0, pair on | intervals 1 to 3, pair off | clocked |
|---|---|---|---|
| ss_hot | 262.8 MHz, 89.67° | 303.9 MHz, 83.47° | 302.1 MHz, 85.64° |
| ff_cold | 369.2 MHz, 93.81° | 442.5 MHz, 87.21° | 432.2 MHz, 90.09° |

The clocked loop follows the pair-off intervals, within 0.14 dB (ss_hot) and 0.37 dB (ff_cold) at every tone, and its phase leads theirs by 1.5° to 4.6°. Its margin is 2° to 3° larger, so the held figure is the worse of the two, and the testbench reports it. A probe on the wrong loop (the common-mode loop is about 25 dB lower at 300 MHz) or with the wrong sign would miss the held loop by far more than the 1 dB and 6° that the study allows.

### Second simulation of the probe

The current injection was compared at tt with a double injection at broken wires (`python3 -m atalaya.loop_study probe`). The study copies the schematic netlist, moves the OTA inputs of path 0 off `vgp` and `vgn` and the CMFB input off `sense`, and joins them again through voltage sources in the deck. A series voltage injection and a shunt current injection at each break give T = (Tv·Ti − 1)/(Tv + Ti + 2), with Tv = −v(x)/v(y) and Ti = i(x)/i(y), x the network side and y the amplifier side.

| loop | interval | current injection | broken wire | UGB | PM |
|---|---|---|---|---|---|
| OTA | 0 | 301.5 MHz, 91.71° | 301.0 MHz, 91.81° | −0.16% | +0.11° |
| OTA | 1 | 354.5 MHz, 85.28° | 354.0 MHz, 85.39° | −0.13% | +0.11° |
| CMFB | 0 | 36.6 MHz, 82.59° | 36.6 MHz, 82.60° | −0.01% | +0.01° |
| CMFB | 1 | 40.5 MHz, 82.57° | 40.5 MHz, 82.58° | 0.00% | +0.01° |

The study asks for 2% and 1°. `tests/test_loop_post.py` holds the post script to two-pole loops of known crossing and margin (within 0.1°), and `tests/test_loop_study.py` holds the double-injection formula to the return ratio of a one-transistor loop.

## Warm start

`atalaya emit` writes a starting state for the gain testbench at every locked corner and at each of its clocks (100, 300 and 500 MHz), one file a corner and clock under `designs/npath300/benches/warm/` (for example `tt_300mhz.ic`). Each file holds one `.ic` line for each of 42 nodes:

| nodes | where |
|---|---|
| `inp`, `inn` | the pins |
| `vgp`, `vgn` | the virtual grounds of each path `xdut.xpath<k>` |
| `op`, `on` | the OTA outputs of each path |
| `mp`, `mn` of `xba`, `xbb`, `xbc` | the midpoints of the branches on phases k − 1, k and k + 1 |

The values are the node voltages at t = 0 in the periodic model's steady state, in its schematic view, for the testbench's own tone (5 mV sin(2π·fclk·t) on each source, 10 mV differential), on the design's VCM scaled with the corner's supply, and are rounded to 0.1 µV so that every emission gives the same file. The model is built only through `npath.corner_values`, `npath.macromodel` and `npath.Model`, so the files follow any change of the model at the next `make emit`, and CI holds them to the committed ones as it does every emitted file. Before the files are written, `atalaya/warm.py` checks the drawn cells against the model: the phases of each path and branch, the sense of the OTA and of RF, and the place of each midpoint (after 8 of the 17 units of a side branch, counted from its switches). Emission in a copy of the project without the gm/ID tables leaves the files as they are and says so.

To start a run from a file, you replace the testbench's own `.ic v(inp)=... v(inn)=...` line with the file's lines, so that every node is given exactly one value. The other nodes of the filter (the OTA's inner nodes, the branch ends at the switches, the output pins and the source side of the coupling capacitors) take the operating point that ngspice solves with the 42 nodes held. Note that ngspice 45 ignores an `.ic` on a node that does not exist and only prints a warning. The study below therefore reads every node back at t = 0, once in a run that sets each node 0.2 mV apart from the next and again in every warm-started run, and it fails on a miss of more than 1 µV or on the warning.

The DC level is the design's VCM, which is an approximation. The CMFB holds the OTA outputs at the bias cell's `vcm`, and no other node of the filter carries DC current, so every node settles at the outputs' level. An operating point of the testbench with no node forced gives these levels, against 0.5 V:

| corner | bias cell `vcm` (mV) | OTA outputs and pins (mV) |
|---|---|---|
| tt | −4.41 | −4.54 |
| ss_hot | −4.73 | −7.34 |

The error is common mode only, so on the symmetric schematic it should not reach the differential gain, which was not measured on its own.

### Comparison with the full settle

`python3 -m atalaya.warm --corners tt,ss_hot --settle 50,100,150` runs the gain testbench at 300 MHz on the schematic at tt and ss_hot, from cold and from the model's state. Each deck is the emitted `gain.sp` with only its settling time changed and the `.ic` lines added, behind the corner's model lines and an `.include` of `build/netlist/npath300.spice`. Two runs go at a time, each on one thread in its own folder under `build/warm/`. The gain and the settling bound are taken by the code of `benches/post/gain.py`, and a run is settled when its bound is at most 0.05 dB. The table was made on the design and model of commit b9e2bd5, whose model holds the drivers' delay, with the starting state taken in the model's schematic view. The runs shared the machine with a run of `.ci/run`, so the CPU column compares only roughly.

| corner | start | settling (ns) | gain (dB) | against the full settle (dB) | settling bound (dB) | settled | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | cold | 300 | 10.9891 | +0.0000 | 0.0025 | yes | 73.2 |
| tt | cold | 50 | 8.4140 | -2.5750 | 4.1137 | no | 19.7 |
| tt | cold | 100 | 10.4007 | -0.5883 | 0.6516 | no | 34.6 |
| tt | cold | 150 | 10.8481 | -0.1409 | 0.1502 | no | 47.0 |
| tt | model, tt | 50 | 10.9735 | -0.0156 | 0.2731 | no | 23.6 |
| tt | model, tt | 100 | 10.9796 | -0.0095 | 0.0672 | no | 32.2 |
| tt | model, tt | 150 | 10.9871 | -0.0019 | 0.0158 | yes | 39.6 |
| tt | model, ss_hot | 50 | 11.0385 | +0.0494 | 0.1337 | no | 18.5 |
| ss_hot | cold | 300 | 10.2340 | +0.0000 | 0.0153 | yes | 55.2 |
| ss_hot | cold | 50 | 6.2135 | -4.0205 | 9.7925 | no | 15.2 |
| ss_hot | cold | 100 | 9.0351 | -1.1989 | 1.4642 | no | 23.6 |
| ss_hot | cold | 150 | 9.8576 | -0.3765 | 0.4195 | no | 32.4 |
| ss_hot | model, ss_hot | 50 | 10.2401 | +0.0060 | 0.5559 | no | 16.8 |
| ss_hot | model, ss_hot | 100 | 10.2316 | -0.0025 | 0.1642 | no | 25.7 |
| ss_hot | model, ss_hot | 150 | 10.2403 | +0.0063 | 0.0519 | no | 35.9 |
| ss_hot | model, tt | 50 | 10.0971 | -0.1370 | 1.2547 | no | 17.8 |

From the model's own state the testbench settles within its bound after 150 ns at tt (0.002 dB under the full settle), against 300 ns from cold, for about 40 s of CPU against 73 s. At ss_hot the bound after 150 ns is 0.052 dB, just over the 0.05 dB it needs, though the gain reads within 0.006 dB of the full settle from 50 ns on. After 50 ns and 100 ns neither corner has settled by its bound. The model's state leads the simulation by 3.4° to 6.5° at 300 MHz and is 4% small (the study's fit of the 21 node pairs), where the model of commit 87e84f8, without the drivers' delay, led by 36° at tt and 44° at ss_hot, and from that state no run settled within 150 ns. A first run of the same study with the state in the layout view, 5% large, settled after 100 ns at tt and 150 ns at ss_hot.

By design review DR-39, a gain run may start from the model's state only once that state is shown within the bound. At tt it now is after 150 ns, at ss_hot not quite, and in any warm-started run the testbench's settled check still decides whether the figure stands. The gain testbench itself still starts cold, and the short form of the testbenches takes this up.

### What was not run

Only 300 MHz was simulated, at tt and ss_hot, on the schematic. The files for 100 MHz and 500 MHz and for ff_cold, sf and fs are emitted but have not been run. Nothing was run on the extracted netlist, on a mismatch sample, with the harmonics or sweep testbenches, or on two cores.

## Figures on the schematic

The design of commit b9e2bd5 ran the gain testbench on the schematic at every corner and clock (`signoff sim signoff/npath300.toml gain --corner C --schematic --at fclk=F`, each in a folder of its own, six at a time), on the working tree that became that commit, and at 100 MHz again on commit e1f4c01 with the testbench's time step held to 62.5 ps (below). The predictions are those of the schematic view.

| corner | 100 MHz, predicted (dB) | simulated | predicted minus simulated | 300 MHz, predicted | simulated | difference | 500 MHz, predicted | simulated | difference |
|---|---|---|---|---|---|---|---|---|---|
| tt | 12.53 | 12.43 | +0.09 | 11.10 | 10.99 | +0.11 | 9.59 | 9.20 | +0.39 |
| ss_hot | 12.22 | 12.22 | +0.00 | 10.45 | 10.23 | +0.22 | 8.43 | 8.38 | +0.04 |
| ff_cold | 12.85 | 12.87 | -0.02 | 11.64 | 11.32 | +0.32 | 10.52 | 10.26 | +0.26 |
| sf | 12.53 | 12.68 | -0.14 | 11.13 | 10.97 | +0.16 | 9.71 | 9.63 | +0.08 |
| fs | 12.46 | 12.59 | -0.12 | 10.96 | 10.77 | +0.19 | 9.28 | 8.73 | +0.55 |

Every prediction lies within 0.32 dB of the schematic at 100 MHz and 300 MHz and within 0.55 dB at 500 MHz. On the design of commit 87e84f8, whose model took every switch as ideal, the errors were 0.50 dB to 1.12 dB at 300 MHz and 1.1 dB to 3.1 dB at 500 MHz (table below). The least gain at 300 MHz is 10.23 dB at ss_hot, and the stretch row on the gain at 500 MHz is met at every corner, at least 8.38 dB at ss_hot, where the former design gave 5.06 dB. The CPU of a run was 37 s to 46 s at 100 MHz, 62 s to 75 s at 300 MHz and 85 s to 106 s at 500 MHz, beside other runs.

The tone testbenches stepped at most T/80, which is 125 ps at 100 MHz, longer than the new drivers' edges. At ss_hot and 100 MHz the gain then moved in steps of up to 0.08 dB from one window to the next, so the run never passed its settled check (its three parts read 12.30 dB, 12.31 dB and 12.35 dB). Carried on to 900 ns, the same deck read 12.30 dB to 12.42 dB in windows of 20 ns, while with a step of T/160 it settled at 12.228 dB and with `reltol=1e-4` at 12.248 dB, for 1.23 and 2.77 times the CPU. The testbenches now step at most 62.5 ps, which leaves every clock from 200 MHz up at T/80, and the runs at 100 MHz in the table were made so.

With the side weights at 1/2 (the `weight_half` patch), the harmonics testbench on the schematic of the same design gave these figures (`signoff sim ... harmonics --corner C --schematic --samples 0` in a patched copy), beside the model's schematic view of the patched design:

| corner | HR3, schematic (dB) | model (dB) | model minus schematic (dB) |
|---|---|---|---|
| tt | 31.62 | 31.72 | +0.09 |
| ss_hot | 31.53 | 32.13 | +0.60 |
| ff_cold | 31.07 | 31.67 | +0.60 |
| sf | 31.57 | 31.81 | +0.24 |
| fs | 31.83 | 31.78 | -0.05 |

The model's HR3 lies within 0.6 dB of the schematic's at every corner. Both stay over the 30 dB of `spec:hr3`, so `weight_half` is still not caught there, and under the 40 dB of `hr3_design`.

The figures of the former design follow. The gain testbench on commit ce68c07 gave:

| corner | gain at 100 MHz, predicted (dB) | simulated | at 300 MHz, predicted | simulated | error | at 500 MHz, predicted | simulated |
|---|---|---|---|---|---|---|---|
| tt | 10.72 | 10.80 | 10.00 | 9.28 | 0.72 | 9.10 | 7.16 |
| ss_hot | 10.47 | 10.36 | 9.52 | 8.40 | 1.12 | 8.25 | 5.06 |
| ff_cold | 11.01 | 11.07 | 10.46 | 9.96 | 0.50 | 9.88 | 8.75 |
| sf | 10.75 | 10.71 | 10.10 | 9.42 | 0.67 | 9.31 | 7.73 |
| fs | 10.64 | 10.69 | 9.82 | 8.96 | 0.86 | 8.77 | 6.01 |

The remaining tables give `signoff run signoff/npath300.toml` on the schematic at commit 9dfe850 (the run of `.ci/run` on a clean clone), beside the predictions of `atalaya size npath` (commit 06a936e), at the five locked corners.

| corner | gain at 100 MHz, predicted (dB) | simulated | at 300 MHz, predicted | simulated | at 500 MHz, predicted | simulated |
|---|---|---|---|---|---|---|
| tt | 10.77 | 10.83 | 10.00 | 9.31 | 9.08 | 7.21 |
| ss_hot | 10.52 | 10.39 | 9.51 | 8.45 | 8.23 | 5.13 |
| ff_cold | 11.05 | 11.09 | 10.48 | 9.99 | 9.86 | 8.78 |
| sf | 10.79 | 10.74 | 10.09 | 9.45 | 9.29 | 7.76 |
| fs | 10.70 | 10.73 | 9.82 | 9.01 | 8.75 | 6.09 |

The rows `gain` (at least 8 dB) and `gain_prediction` (at most 1.5 dB) hold at every corner, the least gain 8.45 dB at ss_hot and 300 MHz and the largest error 1.06 dB there. The stretch row on the gain at 500 MHz is missed at four corners (5.13 dB at ss_hot), where the model of that commit was 1.1 dB to 3.1 dB high, because it took the up-conversion pairs as ideal switches (see "Substitution study").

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
| `weight_half` | 24 resistor units a side in each side branch in place of 17, a weight of 0.505 | `spec:hr3` (30 dB) | not caught: 31.07 dB to 31.83 dB on b9e2bd5 (31.1 dB to 32.6 dB before) |
| `weight_half_design` | the same patch | `spec:hr3_design` (40 dB) | caught: the same figures, every corner under 40 dB |
| `rf_half` | 4 RF segments in place of 8, CF unchanged | `spec:bandwidth` (4 to 12 MHz) | caught: 9.23 MHz to 15.63 MHz on a40c0d6, over 12 MHz at ff_cold (9.56 MHz to 16.2 MHz before) |

`tests/test_faults.py` holds that the `rf_half` patch halves RF·CF exactly at three corners with CF unchanged, that `weight_half` sets the side weight to 0.50 within 3%, and that the model's HR3 of that filter is under 35 dB. It also holds the refusal of `atalaya size npath` at the rejection row, with RF and CF sized again each time. With 24 side units (a weight of 1/2) the least HR3 in the model is 32.58 dB and the sizing is kept, as the schematic's 31.07 dB to 31.83 dB allow, with 27 units it is kept at 30.08 dB, and with 28 units it refuses, naming HR3 of 29.44 dB at ff_cold against the 30 dB row. The model of commit 87e84f8 refused 24 units (29.89 dB at ff_cold).

## Second simulations

Each kind of figure that these testbenches report was compared once with a hand calculation or a second simulation.

| figure | compared with | result |
|---|---|---|
| gain, transfers, HR3, HR5 | synthetic waveforms of known tones through each post script (`tests/test_gain_post.py`, `tests/test_harmonics_post.py`) | within 0.01 dB; a factor of 2 moves each by 6.02 dB, and a swapped sign moves nothing |
| bandwidth, attenuation | a single-pole response of known edges through the sweep post script (`tests/test_sweep_post.py`), and the periodic model's own response at the five corners through the same interpolation | within 1.5% of the known bandwidth, except the 2.4% of one case kept as a listed miss; 0.3% to 1.05% from the model's exact bandwidth |
| settled check | a known exponential settling through `remaining()` and the gain post script (`tests/test_tones.py`, `tests/test_gain_post.py`) | within 1% of the true distance for one decaying term; the listed misses above for two terms and for slow decay |
| shared sweep run | one run a tone, on mismatch sample 7 at tt (`python3 -m atalaya.tone_study images --seed 7`, table below) | within 0.015 dB at every offset but fclk, where it is 0.054 dB |
| `cpu_s` | the user time of the same ngspice process (`/usr/bin/time`) on one gain run at tt | 71.25 s against 71.56 s |
| OTA and CMFB loop gain | double injection at broken wires on a copy of the netlist at tt (`python3 -m atalaya.loop_study probe`), and two-pole loops of known margin through the post script (`tests/test_loop_post.py`) | within 0.16% in crossing and 0.11° in margin; a swapped sign voids the figure, and a factor of 2 in the loop gain moves the crossing by about a factor of 2 |
| held-clock loop | probe tones in the clocked filter at ss_hot and ff_cold (`python3 -m atalaya.loop_study clocked`) | within 0.37 dB and 4.6° of the pair-off intervals at every tone |
| the drivers' edges in the model | an ngspice run of the emitted driver into the gates of one phase at tt (`tests/test_edges.py`) | crossings at 10%, 50% and 90% of vdd 9% to 14% early, inside the 15% held; a factor of 2 or a swapped edge falls outside it |
| the periodic model with edges | an ngspice transient of the model's own network, staircases and charge-keeping capacitors included, at tt and 300 MHz (`tests/test_edges.py`) | within 0.1 dB |
| the up-conversion pairs in the model | the transistor pairs and drivers alone at tt (`python3 -m atalaya.pair_study`) | within 0.13 dB at 100, 300 and 500 MHz; the phase 3.5° to 14° early |
| supply rejection, baseband ripple | an AC run of the held clocks on mismatch sample 7 at tt (`python3 -m atalaya.psrr_study --seed 7`) | common mode within 0.03 dB; the differential transfer 2.65 dB and 9.9° from the held intervals, inside a factor of 2 but outside the 2 dB set for it, a listed miss |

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

The table gives ngspice's analysis time of every testbench run of the `signoff run` that `.ci/run` made on a clean clone of commit 92ec4d3 on this 8-core machine, from `python3 -m atalaya.tone_study cpu`. The runs shared the cores, eight at a time, so each run is slower than it would be alone (one gain run at tt and 300 MHz of the earlier 367 ns form took 48 s alone and 71 s beside six others).

| testbench | runs | CPU a run (s) | sum (s) |
|---|---|---|---|
| `gain` at 100 MHz | 5 | 27 to 37 | 154 |
| `gain` at 300 MHz | 5 | 49 to 56 | 267 |
| `gain` at 500 MHz | 5 | 87 to 94 | 451 |
| `harmonics` at the corners | 5 | 116 to 134 | 612 |
| `harmonics`, mismatch samples at tt | 10 | 131 to 150 | 1425 |
| `sweep` | 5 | 108 to 131 | 573 |
| `psrr` | 5 | 419 to 438 | 2132 |
| `loop` | 5 | 7 to 13 | 49 |
| `core_startup` | 5 | 58 to 70 | 312 |
| `core_supply` | 5 | 4 to 6 | 24 |
| `ota` | 5 | 1 | 4 |
| fault `weight_half` (`harmonics`) | 5 | | 564 |
| fault `weight_half_design` (`harmonics`) | 5 | | 569 |
| fault `rf_half` (`sweep`) | 5 | | 494 |
| fault `no_startup` (`core_startup`) | 5 | | 244 |

The testbench runs took 6003 s and the fault runs 1872 s, 131.3 minutes together. `make check` printed 135.4 minutes of user time and 0.9 minutes of system time for the whole `signoff run`, against the 75 core-minutes that a 2-core CI machine allows (DR-30). The budget is therefore missed by about 61 core-minutes, and this is listed in `signoff/pending`. The `psrr` testbench is now the largest single item, six transients a corner where the architecture counts one or two, and the harmonics testbench with its mismatch samples and faults is the largest group. The levers that are left are the warm start of each run from its periodic state, which needs the model to carry the drivers' delay, and a single transient that carries the settled state from one run to the next. The `psrr` testbench needs one run for each of its five unknowns at the two in-band bins (four transfers and the offsets' drift), and sharing a run between ripples at other offsets lengthens the coherent window by more than it saves in settling.

The `signoff run` of `.ci/run` on a clean clone of commit a40c0d6, the resized filter with drivers of four inverters, took 153.9 minutes of user time and 1.1 minutes of system time, beside other runs on the machine. `python3 -m atalaya.tone_study cpu` on that run gave these sums of ngspice's analysis time:

| testbench | runs | sum (s) |
|---|---|---|
| `gain` | 15 | 937 |
| `harmonics`, corners and mismatch samples | 15 | 2249 |
| `sweep` | 5 | 671 |
| `psrr` | 5 | 2502 |
| `loop` | 5 | 45 |
| `core_startup`, `core_supply`, `ota` | 15 | 283 |
| faults (`no_startup`, `rf_half`, `weight_half`, `weight_half_design`) | 20 | 2268 |

Together 149.3 minutes, 18 minutes over the run on 92ec4d3. Every testbench that runs the whole filter grew by 10% to 20%, which fits the larger drivers and pairs and the other runs that shared the machine, and the two have not been separated.

## Benchmark

`make bench-size` runs the command once the tables exist and prints its time. With the model of switch edges it took 23.5 s and 21.9 s in two runs on this machine with nothing else running, on the working tree of commit b9e2bd5, against about 26 s for the former model. Under Python's profiler (27 s in all) the sizing took 14.7 s, of which 10.1 s went to the search over the second pole and 3.1 s to the choice of pairs and drivers, and the predictions of both views at five corners took 11.7 s. By kind of work, the model's periodic solutions for each tone took 10.1 s, the matrix exponentials of its networks 5.2 s, the drivers' edges 6.2 s (40 pairs of edges, each kept once found) and the fits of the OTA's half circuit 2.6 s. The model keeps to that time with four intervals an edge, 0.09 dB under 24 intervals at tt and 300 MHz.


