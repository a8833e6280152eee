# OTA characterisation study

The telescopic OTA of npath300 must hold its outputs within ±0.15 V of their common mode with every device of the main stack saturated, keep its common-mode loop stable, and do both over the whole of the specification's ranges (vdda 1.425 V to 1.575 V, −40 °C to 85 °C, every process corner and both passive corners). The locked corners cover only part of that. This page gives the study that measures the three properties on the schematic netlist, and its results on the current design.

The study reads the sizes from the design file and builds the netlist with the same code that `atalaya emit` uses, so it always measures the cell that is emitted. It is not part of sign-off, and `signoff` judges none of its figures.

## Running the study

You run it from the project root:

    python3 -m atalaya.study headroom --design npath300
    python3 -m atalaya.study cmloop --design npath300
    python3 -m atalaya.study crossings --design npath300

| option | meaning |
|---|---|
| `--design NAME` | folder under `designs/`, `npath300` by default |
| `--corners LIST` | comma list of locked corners (`headroom`, `cmloop`) or of crossings (`crossings`), all of them by default |
| `--root PATH` | project root, `.` by default |

The table goes to standard output as markdown, and a progress line for every ngspice run goes to standard error. Each run is one single-threaded ngspice process in its own temporary folder, and at most two corners run side by side. A `headroom` run takes about 30 s and a `crossings` run about a minute.

The study stops with a message and a non-zero exit, and prints no table, when ngspice fails or prints an error, when a figure is missing or a line of its output can't be parsed, when a corner or crossing name is unknown, or when the design file or the limits file names a kit other than sky130.

## Testbench conditions

Every run includes the kit's continuous model files for the corner's process, resistor and capacitor corners and sets its temperature. The locked corners are read from the limits file of the design. VCM scales with the supply as the filter's divider will give it, so it is the design file's `vcm` times vdda over its `vdd` (vdda/3 for npath300). The reference current (10 µA) comes from an ideal source, and `en` is tied to vdda. AC runs carry the design's load (1 pF) on each output.

## Output swing headroom

The differential input is split symmetrically around VCM and bisected between −50 mV and +50 mV until outp − outn is within 10 µV of +0.3 V, then of −0.3 V. At each of the two points the margin |V_DS| − |V_DSAT| is read for the devices of the main stack (`tail`, `inp`, `inn`, `pcasn`, `pcasp`, `ncasn`, `ncasp`, `loadn`, `loadp`, `cmloadn`, `cmloadp`), of the CMFB amplifier (`cmtail`, `cmsense`, `cmref`) and of the boosters (`btail`, `boostn`, `boostp`, `bsourcen`, `bsourcep`, `bfoldn`, `bfoldp`, `bloadn`, `bloadp`). The table gives the device with the least margin. A device counts as saturated at a margin of zero or more.

Made by `python3 -m atalaya.study headroom --design npath300` on commit f561ca8:

| corner | process | temp (C) | vdda (V) | vcm (V) | res | cap | outp-outn (V) | input (mV) | outp (V) | outn (V) | worst device | vds (V) | vdsat (V) | margin (mV) | saturated |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 27 | 1.500 | 0.500 | nom | nom | +0.3000 | +0.3991 | 0.649 | 0.349 | loadn | 0.184 | 0.131 | +52 | yes |
| tt | tt | 27 | 1.500 | 0.500 | nom | nom | -0.3000 | -0.3991 | 0.349 | 0.649 | loadp | 0.184 | 0.131 | +52 | yes |
| ss_hot | ss | 85 | 1.500 | 0.500 | high | high | +0.3000 | +0.5073 | 0.648 | 0.348 | ncasn | 0.145 | 0.124 | +21 | yes |
| ss_hot | ss | 85 | 1.500 | 0.500 | high | high | -0.3000 | -0.5073 | 0.348 | 0.648 | ncasp | 0.145 | 0.124 | +21 | yes |
| ff_cold | ff | -40 | 1.500 | 0.500 | low | low | +0.3000 | +0.3258 | 0.651 | 0.351 | loadn | 0.161 | 0.104 | +57 | yes |
| ff_cold | ff | -40 | 1.500 | 0.500 | low | low | -0.3000 | -0.3258 | 0.351 | 0.651 | loadp | 0.161 | 0.104 | +57 | yes |
| sf | sf | 27 | 1.500 | 0.500 | nom | nom | +0.3000 | +0.3959 | 0.645 | 0.345 | loadn | 0.178 | 0.131 | +46 | yes |
| sf | sf | 27 | 1.500 | 0.500 | nom | nom | -0.3000 | -0.3959 | 0.345 | 0.645 | loadp | 0.178 | 0.131 | +46 | yes |
| fs | fs | 27 | 1.500 | 0.500 | nom | nom | +0.3000 | +0.4356 | 0.653 | 0.353 | pcasp | 0.127 | 0.096 | +32 | yes |
| fs | fs | 27 | 1.500 | 0.500 | nom | nom | -0.3000 | -0.4356 | 0.353 | 0.653 | pcasn | 0.127 | 0.096 | +32 | yes |

Every device is saturated at every locked corner. The least margins are `ncasn` and `ncasp` at ss_hot (+21 mV) and the PMOS cascodes at fs (+32 mV). The output common mode settles within 1 mV to 5 mV of VCM (outp + outn over 2 is 0.495 V to 0.503 V here), and the swing is measured around it.

## Common-mode loop

The loop is broken at the gate of `cmsense`. The gate is moved to a node `senseg` that follows the sense node at DC through 1 GH and is driven for AC through 1 F, and a 55 fF replica on the sense node stands in for the gate's load. The loop gain is T = −v(sense)/v(senseg) from 10 Hz to 10 GHz at 40 points a decade, with the inputs at VCM and 1 pF on each output. T0 is read at 10 Hz, the UGB is interpolated on a log frequency axis, and the phase margin is 180° plus the phase of T there. A response whose phase at 10 Hz lies more than 10° from zero (an inverted loop), or whose gain does not cross 0 dB exactly once, gives no figures.

Made by `python3 -m atalaya.study cmloop --design npath300` on commit f561ca8:

| corner | process | temp (C) | vdda (V) | vcm (V) | res | cap | T0 (dB) | UGB (MHz) | PM (deg) |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 27 | 1.500 | 0.500 | nom | nom | 46.1 | 33.4 | 61.9 |
| ss_hot | ss | 85 | 1.500 | 0.500 | high | high | 44.3 | 30.3 | 62.2 |
| ff_cold | ff | -40 | 1.500 | 0.500 | low | low | 47.8 | 38.7 | 60.9 |
| sf | sf | 27 | 1.500 | 0.500 | nom | nom | 45.6 | 31.8 | 61.3 |
| fs | fs | 27 | 1.500 | 0.500 | nom | nom | 45.9 | 32.5 | 63.6 |

The margin stays between 60.9° and 63.6°, above the 45° that the CMFB loop needs. Note that the replica is about three times the gate's own cgg, which reads 18.4 fF at tt, so the table errs on the low side of the margin. The loop gain at low frequency agrees within 1 dB with a DC step of the opened loop (`tests/test_study.py`).

## Crossings

The crossings are the corners of the specification's ranges that the locked corners leave out. Each is run open loop with both inputs at VCM (no servo), so the symmetric cell sits at its balanced operating point. The differential gain is read at 1 Hz, the UGB and phase margin as for the common-mode loop, and the output common mode and the vdda current (the 10 µA reference included) from the operating point. The swing margin is the least over both swing points of each stack device, and the table gives the device with the least of those.

Made by `python3 -m atalaya.study crossings --design npath300` on commit f561ca8:

| crossing | process | temp (C) | vdda (V) | vcm (V) | res | cap | gain (dB) | UGB (MHz) | PM (deg) | output cm (V) | idd (mA) | worst device | margin (mV) | saturated |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_low | ss | -40 | 1.425 | 0.475 | nom | nom | 59.9 | 370.6 | 73.7 | 0.461 | 0.518 | cmtail | +5 | yes |
| ff_hot_low | ff | 85 | 1.425 | 0.475 | nom | nom | 54.8 | 259.0 | 71.7 | 0.483 | 0.548 | pcasn | -65 | no |
| tt_hot_lowres_high | tt | 85 | 1.575 | 0.525 | low | low | 57.2 | 279.6 | 70.5 | 0.529 | 0.550 | ncasn | +49 | yes |
| ss_hot_lowpass | ss | 85 | 1.500 | 0.500 | low | low | 56.7 | 282.8 | 69.9 | 0.497 | 0.540 | ncasn | +21 | yes |
| ff_cold_highpass | ff | -40 | 1.500 | 0.500 | high | high | 60.4 | 378.0 | 74.0 | 0.500 | 0.559 | loadn | +57 | yes |
| fs_cold_low | fs | -40 | 1.425 | 0.475 | nom | nom | 59.3 | 372.4 | 73.0 | 0.474 | 0.569 | loadn | +55 | yes |
| fs_hot_high | fs | 85 | 1.575 | 0.525 | nom | nom | 55.8 | 250.8 | 72.1 | 0.530 | 0.560 | pcasn | -102 | no |
| sf_cold_low | sf | -40 | 1.425 | 0.475 | nom | nom | 59.5 | 351.9 | 74.4 | 0.456 | 0.487 | cmtail | -17 | no |
| sf_hot_high | sf | 85 | 1.575 | 0.525 | nom | nom | 57.8 | 285.5 | 70.7 | 0.525 | 0.534 | loadn | +48 | yes |
| ff_hot_high | ff | 85 | 1.575 | 0.525 | nom | nom | 56.7 | 265.6 | 71.6 | 0.534 | 0.555 | pcasn | -42 | no |
| ss_cold_high | ss | -40 | 1.575 | 0.525 | nom | nom | 61.2 | 392.1 | 73.8 | 0.514 | 0.543 | loadn | +59 | yes |

Gain stays between 54.8 and 61.2 dB and the phase margin between 69.9° and 74.4°. The output common mode lies between 19 mV below and 9 mV above VCM. Four crossings miss the swing:

| crossing | device | margin (mV) | cause |
|---|---|---|---|
| ff_hot_low | `pcasn` | −65 | hot fast PMOS, threshold too low for pair and cascode |
| fs_hot_high | `pcasn` | −102 | the same |
| ff_hot_high | `pcasn` | −42 | the same |
| sf_cold_low | `cmtail` | −17 | cold slow PMOS at 1.425 V, CMFB tail V_SD short |

At the first three the output that swings up leaves its PMOS cascode in triode. The pair and its cascode share about one PMOS threshold between the pair's gate and the top of the swing, and at 85 °C with a fast PMOS that span no longer holds both saturation voltages and 0.15 V. The DC gain and phase margin still meet their rows there. These crossings stay listed in `signoff/pending` until the design is mended.
