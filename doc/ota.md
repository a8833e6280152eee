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

Each prediction walks the operating point down the stack from the tables: the reference and its mirrors, the tail and the pair's common source, the pair drain held at the booster's replica level, and the NMOS side with the outputs at VCM. The small-signal figures then come from a nodal half circuit of five nodes (output, pair drain, cascode gate, fold node and NMOS cascode source) with every device's gm, gmb, gds, cgs, cgd and gate-to-bulk capacitance from the tables, the drain and source junctions as Magic extracts the generator's fingers (ad = 0.145 w, pd = w + 0.29 µm a finger), the sense strings with their bypass, and the load. Wiring capacitance is not counted.

The command chose input gm/ID 14 (440 µm in 44 fingers, where the first hand sizing had 480 µm), PMOS cascodes of 600 µm at L = 0.35 µm (640 µm before), and the hand sizing's lengths and other widths.

## Hand calculation

The table gives the tool's operating points at tt, 27 °C, as `ota.Stack` walks them from the tables.

| device | ID (µA) | gm/ID (1/V) | gm/gds | V_DS (V) | V_DSAT (V) |
|---|---|---|---|---|---|
| `inp` | 194.6 | 14.20 | 8.4 | 0.189 | 0.105 |
| `pcasn` | 194.6 | 15.48 | 9.8 | 0.382 | 0.071 |
| `ncasn` | 194.6 | 16.41 | 46.4 | 0.312 | 0.099 |
| `loadn` | 100.6 | 12.15 | 16.1 | 0.188 | 0.132 |
| `cmloadn` | 94.0 | 12.97 | 19.4 | 0.188 | 0.125 |
| `boostn` | 9.2 | 20.92 | 71.2 | 0.594 | 0.068 |
| `bfoldn` | 10.8 | 8.57 | 17.0 | 0.459 | 0.206 |
| `bloadn` | 10.8 | 12.36 | 73.5 | 0.447 | 0.132 |
| `tail` | 389.2 | 9.50 | 45.5 | 0.429 | 0.183 |

By hand, with the same points, the DC gain is gm of the pair times the output resistance, the NMOS cascode side in parallel with the regulated PMOS side and the 1.10 MΩ sense string, and the UGB is gm over the output capacitance. `tests/test_size_ota.py` repeats this calculation on the tool's points and holds the half circuit to it.

## Prediction and measurement

The predictions are those of `designs/npath300/predictions.json`, written by `atalaya size ota --dc-gain 50 --pm 60 --load 1p` on commit 6fed612. The extracted figures are from `signoff run signoff/npath300.toml` on the same commit, and the schematic figures from `signoff sim signoff/npath300.toml ota --schematic --corner NAME`. The tables were built with the kit's ngspice start-up line `set ngbehavior=hsa`, which `signoff` also applies.

| corner | DC gain, predicted (dB) | schematic | extracted | UGB, predicted (MHz) | schematic | extracted | PM, predicted (°) | schematic | extracted |
|---|---|---|---|---|---|---|---|---|---|
| tt | 57.39 | 58.22 | 58.22 | 290.7 | 308.8 | 254.0 | 75.3 | 72.0 | 68.7 |
| ss_hot | 56.87 | 57.25 | 57.31 | 256.6 | 275.1 | 224.6 | 74.3 | 70.4 | 67.5 |
| ff_cold | 58.58 | 59.27 | 59.24 | 350.9 | 371.6 | 309.1 | 76.6 | 74.0 | 70.1 |
| sf | 57.42 | 58.19 | 58.23 | 289.2 | 308.8 | 253.0 | 74.8 | 72.6 | 68.6 |
| fs | 56.83 | 57.66 | 57.67 | 280.5 | 295.5 | 245.5 | 76.3 | 71.6 | 69.3 |

The rows `ota_gain_prediction` (at most 1.5 dB) and `ota_ugb_prediction` (at most 20%) are judged by `signoff run` on the extracted cell. The gain error is 0.44 dB to 0.84 dB, with the prediction low at every corner. The UGB error is 13.5% to 14.5%, with the prediction high, because the prediction counts the device junctions but not the wiring. In the extracted netlist each output carries 164 fF to 172 fF of wiring capacitance, of which 71 fF to 76 fF couples it to the pair drain through the straps of the PMOS cascodes. Against the schematic, which has no junction areas, the prediction is 5% to 7% low.

## Corners

The rows `ota_dc_gain` (at least 50 dB) and `ota_phase_margin` (at least 60°) are judged by `signoff run signoff/npath300.toml` on the netlist that Magic extracts from the layout. In the run on commit 6fed612, given in the table above, both rows are met at every corner with at least 7.3 dB and 7.5° to spare, the least at ss_hot. The extracted UGB is about 18% below the schematic's, because the layout adds the junctions of the cascode fingers and about 170 fF of wiring to each output.

The first hand sizing (480 µm pair, 640 µm PMOS cascodes), signed off on commit dc8c96c, gave 57.5 dB to 59.4 dB and 67.1° to 69.8° extracted.

The PMOS cascodes were first drawn at L = 0.5 µm. An extracted run of that layout, made before the generator could draw the bypass capacitors and left without them, gave 58.6° at ss_hot, because the layout added about 200 fF to each pair drain. At L = 0.35 µm their gate capacitance is about a third lower, and the margin came back above 67°.

Output swing, the common-mode loop and the crossings of the specification's ranges are in `doc/ota_study.md`.
