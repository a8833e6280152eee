# OTA

The OTA of npath300 is a PMOS-input telescopic fully differential amplifier. Four of them, one in each path, set the filter's loop gain, so the cell is sized for about 2.5 mS of transconductance per side at 200 µA. Its own figures are held by the `ota` testbench: open loop, with the CMFB closed and 1 pF on each output.

Until `atalaya size ota` exists, the sizes in `designs/npath300/design.toml` come from the calculation on this page, which used ngspice operating points of the kit's models. The netlist is built from them by `atalaya/ota.py`.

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

## Hand calculation

The table gives ngspice operating points of the schematic at tt, 27 °C, in the `ota` bench's conditions.

| device | ID (µA) | gm/ID (1/V) | gm/gds | V_DS (V) | V_DSAT (V) |
|---|---|---|---|---|---|
| `inp` | 199.1 | 14.46 | 8.2 | 0.180 | 0.103 |
| `pcasn` | 199.1 | 15.64 | 9.9 | 0.387 | 0.070 |
| `ncasn` | 199.1 | 16.49 | 47.2 | 0.314 | 0.100 |
| `loadn` | 103.0 | 12.29 | 19.4 | 0.188 | 0.131 |
| `cmloadn` | 96.1 | 12.99 | 22.5 | 0.188 | 0.125 |
| `boostn` | 9.7 | 20.87 | 71.3 | 0.593 | 0.069 |
| `bfoldn` | 10.8 | 8.58 | 16.7 | 0.450 | 0.206 |
| `bloadn` | 10.8 | 12.44 | 74.7 | 0.456 | 0.132 |
| `tail` | 398.3 | 9.44 | 46.1 | 0.431 | 0.185 |

From these numbers, with body effect left out:

| quantity | calculation | value |
|---|---|---|
| gm of the pair | 14.46 × 199.1 µA | 2.88 mS |
| NMOS side | 47.2 × 1/(65.2 µS + 55.4 µS) | 391 kΩ |
| PMOS side, plain cascode | 9.9 × 1/351 µS | 28.2 kΩ |
| booster gain | 0.202 mS × (559 kΩ ‖ 16.7 × 170 kΩ) | 94 |
| PMOS side, regulated | 94 × 28.2 kΩ | 2.7 MΩ |
| sense string | 16 × 68.4 µm at 0.35 µm, about 320 Ω/sq | 1.0 MΩ |
| output resistance | 391 kΩ ‖ 2.7 MΩ ‖ 1.0 MΩ | 254 kΩ |
| DC gain | 2.88 mS × 254 kΩ | 57.3 dB |
| UGB | 2.88 mS / (2π × 1.3 pF), with 0.3 pF of drains and bypass | 352 MHz |

The same schematic simulated in the bench gave 58.6 dB, 316 MHz and 71.3° at tt. The 1.3 dB of gain that the calculation misses is the body effect of the cascodes. The UGB shows that each output carries about 0.45 pF besides the 1 pF load.

## Corners

The rows `ota_dc_gain` (at least 50 dB) and `ota_phase_margin` (at least 60°) are judged by `signoff run signoff/npath300.toml` on the netlist that Magic extracts from the layout. The table gives that run on commit dc8c96c beside `signoff sim signoff/npath300.toml ota --schematic --corner NAME` on the same commit.

| corner | DC gain, schematic (dB) | DC gain, extracted (dB) | UGB, schematic (MHz) | UGB, extracted (MHz) | PM, schematic (°) | PM, extracted (°) |
|---|---|---|---|---|---|---|
| tt | 58.4 | 58.4 | 312 | 255 | 71.4 | 68.4 |
| ss_hot | 57.5 | 57.5 | 278 | 226 | 69.7 | 67.1 |
| ff_cold | 59.4 | 59.4 | 375 | 311 | 73.5 | 69.8 |
| sf | 58.3 | 58.4 | 311 | 253 | 71.9 | 68.2 |
| fs | 57.8 | 57.8 | 300 | 248 | 71.0 | 69.0 |

Both rows are met at every corner with at least 7.5 dB and 7.1° to spare. The extracted UGB is about 18% below the schematic's, because the layout adds about 0.3 pF to each output (wiring, the per-finger drain junctions of the cascodes and the sense bypass). Note that a UGB prediction made from the schematic's devices alone will carry that error.

The PMOS cascodes were first drawn at L = 0.5 µm. An extracted run of that layout, made before the generator could draw the bypass capacitors and left without them, gave 58.6° at ss_hot, because the layout added about 200 fF to each pair drain. At L = 0.35 µm their gate capacitance is about a third lower, and the margin came back above 67°.

Output swing, the common-mode loop and the crossings of the specification's ranges are in `doc/ota_study.md`.
