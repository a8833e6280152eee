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

Every run includes the process section of the kit's `sky130.lib.spice` with the corner's resistor and capacitor files, sets its temperature, and starts ngspice with the kit's own lines (`set ngbehavior=hsa`, which gives a multi-finger device the model bin of its finger width). The locked corners are read from the limits file of the design. VCM scales with the supply as the filter's divider will give it, so it is the design file's `vcm` times vdda over its `vdd` (vdda/3 for npath300). The reference current (10 µA) comes from an ideal source, and `en` is tied to vdda. AC runs carry the design's load (1 pF) on each output.

## Output swing headroom

The differential input is split symmetrically around VCM and bisected between −50 mV and +50 mV until outp − outn is within 10 µV of +0.3 V, then of −0.3 V. At each of the two points the margin |V_DS| − |V_DSAT| is read for the devices of the main stack (`tail`, `inp`, `inn`, `pcasn`, `pcasp`, `ncasn`, `ncasp`, `loadn`, `loadp`, `cmloadn`, `cmloadp`), of the CMFB amplifier (`cmtail`, `cmsense`, `cmref`) and of the boosters (`btail`, `boostn`, `boostp`, `bsourcen`, `bsourcep`, `bfoldn`, `bfoldp`, `bloadn`, `bloadp`). The table gives the device with the least margin. A device counts as saturated at a margin of zero or more.

Made by `python3 -m atalaya.study headroom --design npath300` on commit 4ce4292:

| corner | process | temp (C) | vdda (V) | vcm (V) | res | cap | outp-outn (V) | input (mV) | outp (V) | outn (V) | worst device | vds (V) | vdsat (V) | margin (mV) | saturated |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 27 | 1.500 | 0.500 | nom | nom | +0.3000 | +0.4082 | 0.649 | 0.349 | loadn | 0.182 | 0.132 | +50 | yes |
| tt | tt | 27 | 1.500 | 0.500 | nom | nom | -0.3000 | -0.4082 | 0.349 | 0.649 | loadp | 0.182 | 0.132 | +50 | yes |
| ss_hot | ss | 85 | 1.500 | 0.500 | high | high | +0.3000 | +0.5183 | 0.646 | 0.346 | ncasn | 0.142 | 0.124 | +18 | yes |
| ss_hot | ss | 85 | 1.500 | 0.500 | high | high | -0.3000 | -0.5183 | 0.346 | 0.646 | ncasp | 0.142 | 0.124 | +18 | yes |
| ff_cold | ff | -40 | 1.500 | 0.500 | low | low | +0.3000 | +0.3430 | 0.651 | 0.351 | loadn | 0.157 | 0.104 | +52 | yes |
| ff_cold | ff | -40 | 1.500 | 0.500 | low | low | -0.3000 | -0.3430 | 0.351 | 0.651 | loadp | 0.157 | 0.104 | +52 | yes |
| sf | sf | 27 | 1.500 | 0.500 | nom | nom | +0.3000 | +0.4073 | 0.643 | 0.343 | loadn | 0.176 | 0.132 | +44 | yes |
| sf | sf | 27 | 1.500 | 0.500 | nom | nom | -0.3000 | -0.4073 | 0.343 | 0.643 | loadp | 0.176 | 0.132 | +44 | yes |
| fs | fs | 27 | 1.500 | 0.500 | nom | nom | +0.3000 | +0.4438 | 0.653 | 0.353 | pcasp | 0.124 | 0.095 | +29 | yes |
| fs | fs | 27 | 1.500 | 0.500 | nom | nom | -0.3000 | -0.4438 | 0.353 | 0.653 | pcasn | 0.124 | 0.095 | +29 | yes |

Every device is saturated at every locked corner. The least margins are `ncasn` and `ncasp` at ss_hot (+18 mV) and the PMOS cascodes at fs (+29 mV). The output common mode settles within 7 mV of VCM (outp + outn over 2 is 0.493 V to 0.503 V here), and the swing is measured around it.

## Common-mode loop

The loop is broken at the gate of `cmsense`. The gate is moved to a node `senseg` that follows the sense node at DC through 1 GH and is driven for AC through 1 F, and a 55 fF replica on the sense node stands in for the gate's load. The loop gain is T = −v(sense)/v(senseg) from 10 Hz to 10 GHz at 40 points a decade, with the inputs at VCM and 1 pF on each output. T0 is read at 10 Hz, the UGB is interpolated on a log frequency axis, and the phase margin is 180° plus the phase of T there. A response whose phase at 10 Hz lies more than 10° from zero (an inverted loop), or whose gain does not cross 0 dB exactly once, gives no figures.

Made by `python3 -m atalaya.study cmloop --design npath300` on commit 4ce4292:

| corner | process | temp (C) | vdda (V) | vcm (V) | res | cap | T0 (dB) | UGB (MHz) | PM (deg) |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 27 | 1.500 | 0.500 | nom | nom | 45.6 | 31.9 | 65.5 |
| ss_hot | ss | 85 | 1.500 | 0.500 | high | high | 44.0 | 29.7 | 66.1 |
| ff_cold | ff | -40 | 1.500 | 0.500 | low | low | 46.9 | 35.6 | 64.1 |
| sf | sf | 27 | 1.500 | 0.500 | nom | nom | 45.1 | 30.4 | 65.0 |
| fs | fs | 27 | 1.500 | 0.500 | nom | nom | 45.3 | 30.9 | 67.1 |

The margin stays between 64.1° and 67.1°, above the 45° that the CMFB loop needs. Note that the replica is about three times the gate's own cgg, which reads 18.4 fF at tt, so the table errs on the low side of the margin. The loop gain at low frequency agrees within 1 dB with a DC step of the opened loop (`tests/test_study.py`).

## Crossings

The crossings are the corners of the specification's ranges that the locked corners leave out. Each is run open loop with both inputs at VCM (no servo), so the symmetric cell sits at its balanced operating point. The differential gain is read at 1 Hz, the UGB and phase margin as for the common-mode loop, and the output common mode and the vdda current (the 10 µA reference included) from the operating point. The swing margin is the least over both swing points of each stack device, and the table gives the device with the least of those.

Made by `python3 -m atalaya.study crossings --design npath300` on commit 4ce4292:

| crossing | process | temp (C) | vdda (V) | vcm (V) | res | cap | gain (dB) | UGB (MHz) | PM (deg) | output cm (V) | idd (mA) | worst device | margin (mV) | saturated |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_low | ss | -40 | 1.425 | 0.475 | nom | nom | 59.6 | 352.4 | 74.2 | 0.459 | 0.489 | cmtail | +18 | yes |
| ff_hot_low | ff | 85 | 1.425 | 0.475 | nom | nom | 54.4 | 258.9 | 71.7 | 0.482 | 0.547 | pcasn | -63 | no |
| tt_hot_lowres_high | tt | 85 | 1.575 | 0.525 | low | low | 57.0 | 279.3 | 70.5 | 0.527 | 0.549 | ncasn | +48 | yes |
| ss_hot_lowpass | ss | 85 | 1.500 | 0.500 | low | low | 56.6 | 282.0 | 70.0 | 0.495 | 0.539 | ncasn | +18 | yes |
| ff_cold_highpass | ff | -40 | 1.500 | 0.500 | high | high | 59.9 | 363.2 | 74.3 | 0.501 | 0.527 | loadn | +52 | yes |
| fs_cold_low | fs | -40 | 1.425 | 0.475 | nom | nom | 59.0 | 358.1 | 73.4 | 0.475 | 0.536 | loadn | +52 | yes |
| fs_hot_high | fs | 85 | 1.575 | 0.525 | nom | nom | 55.6 | 250.7 | 72.0 | 0.529 | 0.560 | pcasn | -99 | no |
| sf_cold_low | sf | -40 | 1.425 | 0.475 | nom | nom | 59.0 | 336.1 | 74.7 | 0.455 | 0.462 | cmtail | -6 | no |
| sf_hot_high | sf | 85 | 1.575 | 0.525 | nom | nom | 57.6 | 284.9 | 70.7 | 0.523 | 0.532 | loadn | +45 | yes |
| ff_hot_high | ff | 85 | 1.575 | 0.525 | nom | nom | 56.4 | 265.5 | 71.6 | 0.533 | 0.554 | pcasn | -40 | no |
| ss_cold_high | ss | -40 | 1.575 | 0.525 | nom | nom | 60.9 | 371.9 | 74.3 | 0.513 | 0.511 | loadn | +57 | yes |

Gain stays between 54.4 and 60.9 dB and the phase margin between 70.0° and 74.7°. The output common mode lies between 20 mV below and 8 mV above VCM. Four crossings miss the swing:

| crossing | device | margin (mV) | cause |
|---|---|---|---|
| ff_hot_low | `pcasn` | −63 | hot fast PMOS, threshold too low for pair and cascode |
| fs_hot_high | `pcasn` | −99 | the same |
| ff_hot_high | `pcasn` | −40 | the same |
| sf_cold_low | `cmtail` | −6 | cold slow PMOS at 1.425 V, CMFB tail V_SD short |

At the first three the output that swings up leaves its PMOS cascode in triode. The pair and its cascode share about one PMOS threshold between the pair's gate and the top of the swing, and at 85 °C with a fast PMOS that span no longer holds both saturation voltages and 0.15 V. The DC gain and phase margin still meet their rows there. These crossings stay listed in `signoff/pending` until the design is mended.
