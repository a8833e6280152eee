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
| booster | `xsource`, `xfollower`, `breplica`, `btail`, `boostn`, `boostp`, `bsourcen`, `bsourcep`, `bfoldn`, `bfoldp`, `bloadn`, `bloadp` | `xfollower` places `x` one pair threshold above `vcm`. Each NMOS booster compares its pair drain with `x` through the shared source `sb` and drives the PMOS cascode gate through a folded stage. |
| NMOS cascode bias | `vncsource`, `vncdiode`, `vncstart` | `vnc` at about 0.84 V |
| enable | `eninvp`, `eninvn`, `enpbias`, `eniref`, `encmc`, `engn`, `engp` | pull every bias node to its off rail while `en` is low |

Note that `ref`, `mirror` and `vnc` have a zero-current state, because `vnc` is made from `pbias` and gates both mirror cascodes. The small `vncstart` leak (about 4 µA, only while `en` is high) removes it. Without it, a run at fs, −40 °C and 1.425 V settled in that state.

### Why the cascodes are regulated

The first version had plain PMOS cascodes with a replica bias. It gave 39.5 to 47 dB of DC gain over the five corners, with fs the worst. The pfet_01v8_lvt threshold runs from about 0.34 V at fs to 0.67 V at sf, and the pair and its cascode must fit between the pair's gate and the top of the output swing, a span of about one threshold. At fs each is left with under 0.2 V of V_SD, where its gm/gds is 7 to 12. Longer devices gave the gain back only with phase margins near 50° at 1 pF. The boosters raise the PMOS side's output resistance by their own gain (about 66 at tt) and hold each pair drain at `x`, which tracks the pair's threshold over the corners. The change is entry DR-20 of `doc/design_review.rst`.

The CMFB sense node sits behind 1 MΩ strings, so the strings' own capacitance made a pole that left the common-mode loop with −32° of margin. Each string is bypassed by a 100 fF MIM capacitor (7 µm × 7 µm), and the CMFB pair is kept small (10 µm at L = 0.5 µm) so that the common-mode loop crosses over at about 33 MHz.

## Hand calculation

The table gives ngspice operating points of the schematic at tt, 27 °C, in the `ota` bench's conditions.

| device | ID (µA) | gm/ID (1/V) | gm/gds | V_DS (V) | V_DSAT (V) |
|---|---|---|---|---|---|
| `inp` | 198.8 | 14.50 | 8.6 | 0.185 | 0.102 |
| `pcasn` | 198.8 | 15.57 | 16.7 | 0.369 | 0.085 |
| `ncasn` | 198.8 | 16.49 | 45.3 | 0.300 | 0.101 |
| `loadn` | 102.9 | 12.47 | 28.7 | 0.212 | 0.131 |
| `cmloadn` | 95.9 | 12.83 | 30.6 | 0.212 | 0.127 |
| `boostn` | 10.6 | 16.15 | 74.2 | 0.500 | 0.104 |
| `bloadn` | 10.3 | 12.56 | 56.9 | 0.315 | 0.131 |
| `tail` | 397.6 | 9.44 | 46.2 | 0.431 | 0.185 |

From these numbers, with body effect left out:

| quantity | calculation | value |
|---|---|---|
| gm of the pair | 14.50 × 198.8 µA | 2.88 mS |
| NMOS side | 45.3 × 1/(44.8 µS + 40.2 µS) | 533 kΩ |
| PMOS side, plain cascode | 16.7 × 1/334 µS | 50 kΩ |
| booster gain | 0.171 mS × (439 kΩ ‖ 3.2 MΩ) | 66 |
| PMOS side, regulated | 66 × 50 kΩ | 3.3 MΩ |
| sense string | 16 × 68.4 µm at 0.35 µm, about 320 Ω/sq | 1.0 MΩ |
| output resistance | 533 kΩ ‖ 3.3 MΩ ‖ 1.0 MΩ | 320 kΩ |
| DC gain | 2.88 mS × 320 kΩ | 59.3 dB |
| UGB | 2.88 mS / (2π × 1.3 pF), with 0.3 pF of drains and bypass | 353 MHz |

The same schematic simulated in the bench gave 60.2 dB, 310 MHz and 66.8° at tt. The difference in gain is the body effect of the cascodes. The UGB shows that each output carries about 0.5 pF besides the 1 pF load.

## Corners

Schematic runs of the `ota` bench with `signoff sim signoff/npath300.toml ota --schematic --corner NAME` give the figures below. The rows `ota_dc_gain` (at least 50 dB) and `ota_phase_margin` (at least 60°) are judged by `signoff run` on the extracted netlist, and their figures are in the sign-off report of each CI run.

| corner | DC gain (dB) | UGB (MHz) | phase margin (°) |
|---|---|---|---|
| tt | 60.2 | 310 | 66.8 |
| ss_hot | 59.3 | 276 | 64.6 |
| ff_cold | 61.1 | 374 | 70.1 |
| sf | 60.3 | 307 | 67.8 |
| fs | 59.5 | 295 | 66.4 |

Output swing, the common-mode loop and the crossings of the specification's ranges are in `doc/ota_study.md`.
