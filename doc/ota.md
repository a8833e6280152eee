# OTA

The OTA of npath300 is a PMOS-input telescopic fully differential amplifier. Four of them, one in each path, set the filter's loop gain, so the cell is sized for about 2.5 mS of transconductance per side at 200 µA. Its own figures are held by the `ota` testbench: open loop, with the CMFB closed and 1 pF on each output.

The sizes in `designs/npath300/design.toml` are written by `atalaya size ota --dc-gain 50 --pm 60 --load 1p` from the gm/ID tables of `atalaya lut`, and the netlist is built from them by `atalaya/ota.py`. The section "Sizing" gives the method, and "Prediction and measurement" holds the command's predictions beside the extracted cell.

## Ports

| pin | direction | description |
|---|---|---|
| `vdda` | supply | 1.5 V |
| `vss` | supply | ground and substrate |
| `inp`, `inn` | input | differential input, common mode at `vcm` |
| `outp`, `outn` | output | differential output, common mode held at `vcm` by the CMFB |
| `vcm` | input | common-mode reference, 0.5 V |
| `iref` | input | 10 µA reference current, sunk by the cell |
| `en` | input | high is on; low turns every branch off |

## Circuit

The stack from `vdda` down is the PMOS tail, the PMOS input pair, the PMOS cascodes, the NMOS cascodes and the NMOS loads. Every PMOS body, the input pair's included, is tied to `vdda`, which raises the pair's threshold and leaves room for the PMOS cascode below the pair's sources.

| group | devices | function |
|---|---|---|
| reference | `ref`, `refcas`, `mirror`, `mirrorcas`, `pref` | `iref` sets the NMOS gate `iref`, and a 20 µA copy sets the PMOS gate `pbias`. The cascodes hold `ref` and `mirror` at the loads' drain voltage, so the load and tail currents track. |
| core | `tail`, `inp`, `inn`, `pcasn`, `pcasp`, `ncasn`, `ncasp`, `loadn`, `loadp` | 400 µA tail, 200 µA a side. `inp` drives `outn`. |
| CMFB | `rsensep*`, `rsensen*`, `csensep`, `csensen`, `cmtail`, `cmsense`, `cmref`, `cmdiode`, `cmcdiode`, `cmloadn`, `cmloadp` | Two strings of 16 res_high_po segments (about 1 MΩ each) sense the output midpoint. A PMOS pair compares it with `vcm` and drives `cmc`, which sets about half of each load current. |
| booster | `xsource`, `xfollower`, `breplica`, `btail`, `boostn`, `boostp`, `bsourcen`, `bsourcep`, `bfoldn`, `bfoldp`, `bloadn`, `bloadp` | `xfollower` places `x` one pair threshold above `vcm`. Each NMOS booster compares its pair drain with `x` through the shared source `sb` and drives the PMOS cascode gate through a folded stage, whose PMOS gates sit on `rn` to leave the fold room at fs. |
| NMOS cascode bias | `vncsource`, `vncdiode`, `vncstart` | `vnc` at about 0.8 V |
| enable | `eninvp`, `eninvn`, `enpbias`, `eniref`, `encmc`, `engn`, `engp` | pull every bias node to its off rail while `en` is low |

Note that `ref`, `mirror` and `vnc` have a zero-current state, because `vnc` is made from `pbias` and gates both mirror cascodes. The small `vncstart` leak (about 2 µA, only while `en` is high) removes it. Without it, a run at fs, −40 °C and 1.425 V settled in that state.

### Why the cascodes are regulated

The first version had plain PMOS cascodes with a replica bias. It gave 39.5 to 47 dB of DC gain over the five corners, with fs the worst. The pfet_01v8_lvt threshold runs from about 0.34 V at fs to 0.67 V at sf, and the pair and its cascode must fit between the pair's gate and the top of the output swing, a span of about one threshold. At fs each is left with under 0.2 V of V_SD, where its gm/gds is 7 to 12. Longer devices gave the gain back only with phase margins near 50° at 1 pF. The boosters raise the PMOS side's output resistance by their own gain (about 94 at tt) and hold each pair drain at `x`, which tracks the pair's threshold over the corners. The change is entry DR-20 of `doc/design_review.rst`.

The CMFB sense node sits behind 1 MΩ strings, so the strings' own capacitance made a pole that left the common-mode loop with −32° of margin. Each string is bypassed by a 100 fF MIM capacitor (7 µm × 7 µm), and the CMFB pair is kept small (10 µm at L = 0.5 µm) so that the common-mode loop crosses over at about 33 MHz.

## Sizing

`atalaya lut` sweeps one device of each length (0.35 µm to 8 µm) and finger width (0.5 µm to 12 µm) in ngspice over |V_GS|, |V_DS| and V_SB at every locked corner, and writes ID, gm, gds, gmb, V_TH, V_DSAT and the gate capacitances per µm of width, the junction capacitance per µm² and per µm, and the res_high_po and MIM values of that corner. `atalaya/mos.py` interpolates the tables linearly and refuses a point outside them. gm/ID is inverted only on the strong-inversion side of its peak.

`atalaya size ota` holds the side current at 200 µA, the supply budget of one OTA, and sizes the core by gm/ID at the tt operating point:

| role | rule |
|---|---|
| `input` | the least gm/ID on a 0.1 grid that gives the requested gm (2.5 mS by default) at every locked corner, L = 0.5 µm, fingers in multiples of four for the ABBA pair |
| `pcas`, `ncas`, `load` | gm/ID 15.5, 16.3 and 12.2, lengths searched |
| `tail` | gm/ID 9.4 at L = 1 µm |
| `cmload` | the rest of the side current at the gate voltage that the CMFB's own diode gives at balance |
| reference mirrors, `cmtail`, `cmdiode`, booster sources and loads | the current density of the device that each copies |
| `cmpair`, `xfollower`, boosters, `vncdiode`, `vncstart`, `switch` | fixed |

Every combination of load length (0.5 µm to 2 µm), NMOS cascode length (0.35 µm to 0.75 µm) and PMOS cascode length (0.35 µm or 0.5 µm) is predicted at the five locked corners. A choice is kept if, at every corner, the DC gain is at least the request plus 4.5 dB (1.5 dB of prediction error and 3 dB that the crossings took in `doc/ota_study.md`), the phase margin is at least the request plus 2°, the swing is at least 0.165 V and the pair gives the requested gm. Of those, the one with the widest worst-corner swing is taken, and the preferred lengths (loads of 1 µm, NMOS cascodes of 0.5 µm, PMOS cascodes of 0.35 µm) win a tie within 2 mV. When no choice passes, the command names the constraint that the closest choice misses and writes nothing. It takes about 12 s on this machine once the tables exist.

Each prediction walks the operating point down the stack from the tables: the reference and its mirrors, the tail and the pair's common source, the pair drain held at the booster's replica level, and the NMOS side with the outputs at VCM. The small-signal figures then come from a nodal half circuit (`ota.half_circuit`) on the output, the pair drain, the cascode gate, the fold node, the NMOS cascode source and the 15 taps of the sense string. Its parts are:

| part | stamped as |
|---|---|
| each device | gm, gmb and gds, and BSIM4's whole capacitance matrix over gate, drain and source (cgg, cgd, cgs, cdg, cdd, cds, csg, csd, css) with the gate overlaps, from the tables |
| junctions | drain and source junctions as Magic extracts the generator's fingers (ad = 0.145 w, pd = w + 0.29 µm a finger) |
| sense strings | 16 res_high_po segments each, with half of each segment's substrate capacitance at each end, and the bypass capacitor across the string |
| wiring | the drawn OTA's wiring capacitance, from `designs/npath300/ota_wiring.toml` |
| load | the requested load on each output |

The capacitance matrix is not reciprocal. In the input pair cdg is about −128 fF where cgd is −11 fF, so a reciprocal stamp misses a feed-forward through the gate that delays the pair's current by about 40 ps. The PMOS cascode's cds is +65 fF. At tt with 0.3 pF on each output, stamping the pair's matrix as reciprocal capacitors raises the predicted phase margin by 7.1°, the cascode's by 2.1° and every device's by 9.0°. At 1 pF the whole difference is 5.0°, and at 3 pF 2.4°.

The wiring file is written by `python3 -m atalaya.wiring --design npath300`, which runs `signoff extract` on the drawn OTA and folds every extracted capacitor onto the half circuit. A capacitor between two nets of one side joins the two nodes, one between a net and a net of the other side joins a node to the mirror image of the other, and one between `outp` and `outn` counts twice on each output, because the midpoint is a virtual ground. Each capacitor and its mirror image give half each, so an asymmetric layout is averaged over its sides. Every other net is AC ground. Rerun the command after the OTA's sizes or layout generator change. `tests/test_ota_model.py` extracts the built layout again and fails when the committed file differs from it. The sizing reads the file as it stands, so a change of sizes is followed by a new layout, a new wiring file and a second sizing, which keeps the sizes when the search is settled.

The command chose input gm/ID 14 (440 µm in 44 fingers), loads of 40 µm at L = 1 µm, NMOS cascodes of 60 µm at L = 0.35 µm and PMOS cascodes of 610 µm at L = 0.35 µm. Until the model carried the whole capacitance matrix and the tables a finer V_DS axis, it chose NMOS cascodes of 80 µm at L = 0.5 µm and PMOS cascodes of 600 µm (commit 6fed612). The finer tables put the DC gain of the short NMOS cascodes higher, so that choice now keeps the 54.5 dB at ss_hot (55.28 dB predicted, 55.33 dB extracted), and its worst-corner swing is 0.179 V at fs against 0.171 V at ss_hot for the former choice. The search takes the wider swing.

The search also took loads of 1.5 µm for a while, with 60 µm loads and 58.5 µm `cmload` devices, because they widened the swing by another 2 mV. The `cmload` gates set the CMFB's second pole, so the common-mode loop of the `cmloop` study fell from 64° to 50° of margin, and `signoff run` on the rebuilt cells (commit 891e9a0) missed `core_cm_startup` at ss_hot (471 ns against 450 ns) and `core_vcm_startup` at three corners (up to 166 ns at sf against 130 ns). The loads are therefore searched at 1 µm and shorter only.

## Hand calculation

The table gives the tool's operating points at tt, 27 °C, as `ota.Stack` walks them from the tables.

| device | ID (µA) | gm/ID (1/V) | gm/gds | V_DS (V) | V_DSAT (V) |
|---|---|---|---|---|---|
| `inp` | 194.7 | 14.24 | 8.7 | 0.189 | 0.105 |
| `pcasn` | 194.7 | 15.56 | 9.8 | 0.383 | 0.071 |
| `ncasn` | 194.7 | 16.84 | 41.7 | 0.325 | 0.095 |
| `loadn` | 100.8 | 12.10 | 14.7 | 0.175 | 0.133 |
| `cmloadn` | 93.9 | 12.92 | 17.8 | 0.175 | 0.125 |
| `boostn` | 9.1 | 20.99 | 70.7 | 0.584 | 0.068 |
| `bfoldn` | 10.9 | 8.54 | 16.5 | 0.448 | 0.207 |
| `bloadn` | 10.9 | 12.35 | 73.6 | 0.447 | 0.133 |
| `tail` | 389.5 | 9.51 | 46.0 | 0.429 | 0.183 |

By hand, with the same points, the DC gain is gm of the pair times the output resistance, the NMOS cascode side in parallel with the regulated PMOS side and the 1.10 MΩ sense string, and the UGB is gm over the output capacitance. `tests/test_size_ota.py` repeats this calculation on the tool's points and holds the half circuit to it.

## Prediction and measurement

The predictions are those of `designs/npath300/predictions.json`, written by `atalaya size ota --dc-gain 50 --pm 60 --load 1p` on commit ce68c07. The extracted figures are from `signoff sim signoff/npath300.toml ota --corner NAME` on the same commit, and the schematic figures from the same command with `--schematic`. The tables were built with the kit's ngspice start-up line `set ngbehavior=hsa`, which `signoff` also applies.

| corner | DC gain, predicted (dB) | schematic | extracted | UGB, predicted (MHz) | schematic | extracted | PM, predicted (°) | schematic | extracted |
|---|---|---|---|---|---|---|---|---|---|
| tt | 56.34 | 56.41 | 56.41 | 257.2 | 312.4 | 257.2 | 68.72 | 71.83 | 68.71 |
| ss_hot | 55.28 | 55.27 | 55.33 | 228.5 | 279.1 | 228.0 | 67.37 | 70.19 | 67.45 |
| ff_cold | 57.40 | 57.63 | 57.61 | 310.4 | 375.0 | 312.4 | 70.32 | 73.90 | 70.18 |
| sf | 56.75 | 56.55 | 56.63 | 255.1 | 311.6 | 255.5 | 68.50 | 72.42 | 68.63 |
| fs | 55.45 | 55.74 | 55.69 | 250.7 | 300.2 | 249.7 | 69.16 | 71.43 | 69.18 |

The rows `ota_gain_prediction` (at most 1.5 dB) and `ota_ugb_prediction` (at most 20%) are judged on the extracted cell. The gain error is 0.06 dB to 0.24 dB and the UGB error at most 0.63%. Against the schematic, which has neither the layout's junction areas nor its wiring, the UGB prediction is 16% to 18% low and the phase margin 2.3° to 3.9° low.

The predictions and figures of the former model, on the former sizes (commit 6fed612, the extracted figures from `signoff run`), were:

| corner | DC gain, predicted (dB) | schematic | extracted | UGB, predicted (MHz) | schematic | extracted | PM, predicted (°) | schematic | extracted |
|---|---|---|---|---|---|---|---|---|---|
| tt | 57.39 | 58.22 | 58.22 | 290.7 | 308.8 | 254.0 | 75.3 | 72.0 | 68.7 |
| ss_hot | 56.87 | 57.25 | 57.31 | 256.6 | 275.1 | 224.6 | 74.3 | 70.4 | 67.5 |
| ff_cold | 58.58 | 59.27 | 59.24 | 350.9 | 371.6 | 309.1 | 76.6 | 74.0 | 70.1 |
| sf | 57.42 | 58.19 | 58.23 | 289.2 | 308.8 | 253.0 | 74.8 | 72.6 | 68.6 |
| fs | 56.83 | 57.66 | 57.67 | 280.5 | 295.5 | 245.5 | 76.3 | 71.6 | 69.3 |

That model stamped cgs and cgd alone, as reciprocal capacitors, and read gds on a 50 mV V_DS grid, where an NMOS load 56 mV above V_DSAT read 14.5% high. It left out the wiring, so its UGB was 13.5% to 14.5% above the extracted cell's and its phase margin 4.3° to 7.0° above.

### Other loads

`python3 -m atalaya.study loads` runs a copy of the `ota` testbench with other loads on the netlist that `signoff extract` writes, at tt, ss_hot and ff_cold, and puts the prediction at the same load beside each run. On commit ce68c07 it gave:

| corner | load (pF) | gain pred (dB) | gain sim (dB) | gain error (dB) | UGB pred (MHz) | UGB sim (MHz) | UGB error (%) | PM pred (deg) | PM sim (deg) | PM error (deg) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.3 | 56.34 | 56.40 | -0.07 | 455.8 | 455.1 | +0.2 | 55.70 | 55.70 | +0.00 |
| tt | 1 | 56.34 | 56.40 | -0.07 | 257.2 | 257.2 | -0.0 | 68.72 | 68.71 | +0.00 |
| tt | 3 | 56.34 | 56.40 | -0.07 | 115.4 | 115.6 | -0.1 | 78.26 | 78.22 | +0.04 |
| ss_hot | 0.3 | 55.28 | 55.33 | -0.06 | 396.1 | 394.9 | +0.3 | 54.34 | 54.42 | -0.09 |
| ss_hot | 1 | 55.28 | 55.33 | -0.06 | 228.5 | 228.0 | +0.2 | 67.37 | 67.45 | -0.08 |
| ss_hot | 3 | 55.28 | 55.33 | -0.06 | 104.3 | 104.1 | +0.2 | 77.43 | 77.43 | +0.00 |
| ff_cold | 0.3 | 57.40 | 57.61 | -0.21 | 563.8 | 565.8 | -0.4 | 57.38 | 57.23 | +0.15 |
| ff_cold | 1 | 57.40 | 57.61 | -0.21 | 310.4 | 312.4 | -0.6 | 70.32 | 70.18 | +0.14 |
| ff_cold | 3 | 57.40 | 57.61 | -0.21 | 136.5 | 137.7 | -0.8 | 79.35 | 79.25 | +0.10 |

Every phase margin is within 0.15° of the prediction, every UGB within 0.9% and every DC gain within 0.21 dB. The same comparison on commit bb3e5f3, with the former model and sizes, gave errors at 0.3 pF of up to +26.4% in UGB and +9.5° in phase margin. With `--netlist schematic` the same study puts the prediction 8% to 31% under the schematic's UGB, because the schematic has neither the layout's junctions nor its wiring.

The small-signal model has a second simulation of its own in `tests/test_ota_model.py`. The half circuit is rebuilt from ngspice's operating point of the OTA schematic at tt (gm, gds, gmb, the capacitance matrix, the overlaps and the junctions of every device). It reproduces ngspice's open-loop response within 0.1 dB, 1% in UGB and 0.5° in phase margin (71.73° against 71.83° on commit ce68c07). The model from the tables, with the junctions and wiring left out of both, is then held within 1° of that rebuilt circuit (77.38° against 77.39°).

## Corners

The rows `ota_dc_gain` (at least 50 dB) and `ota_phase_margin` (at least 60°) are judged by `signoff run signoff/npath300.toml` on the netlist that Magic extracts from the layout. In the runs on commit ce68c07, given in the table above, both rows are met at every corner with at least 5.33 dB and 7.45° to spare, the least at ss_hot. The extracted UGB is 17% to 18% below the schematic's, because the layout adds the junctions of the cascode fingers and about 170 fF of wiring to each output. The former sizes, signed off on commit 6fed612, kept 7.3 dB and 7.5°.

The first hand sizing (480 µm pair, 640 µm PMOS cascodes), signed off on commit dc8c96c, gave 57.5 dB to 59.4 dB and 67.1° to 69.8° extracted.

The PMOS cascodes were first drawn at L = 0.5 µm. An extracted run of that layout, made before the generator could draw the bypass capacitors and left without them, gave 58.6° at ss_hot, because the layout added about 200 fF to each pair drain. At L = 0.35 µm their gate capacitance is about a third lower, and the margin came back above 67°.

Output swing, the common-mode loop and the crossings of the specification's ranges are in `doc/ota_study.md`.
