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

Made by `python3 -m atalaya.study headroom --design npath300` on commit ce68c07:

| corner | process | temp (C) | vdda (V) | vcm (V) | res | cap | outp-outn (V) | input (mV) | outp (V) | outn (V) | worst device | vds (V) | vdsat (V) | margin (mV) | saturated |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 27 | 1.500 | 0.500 | nom | nom | +0.3000 | +0.4958 | 0.650 | 0.350 | loadn | 0.171 | 0.133 | +38 | yes |
| tt | tt | 27 | 1.500 | 0.500 | nom | nom | -0.3000 | -0.4958 | 0.350 | 0.650 | loadp | 0.171 | 0.133 | +38 | yes |
| ss_hot | ss | 85 | 1.500 | 0.500 | high | high | +0.3000 | +0.6123 | 0.648 | 0.348 | loadn | 0.190 | 0.158 | +33 | yes |
| ss_hot | ss | 85 | 1.500 | 0.500 | high | high | -0.3000 | -0.6123 | 0.348 | 0.648 | loadp | 0.190 | 0.158 | +33 | yes |
| ff_cold | ff | -40 | 1.500 | 0.500 | low | low | +0.3000 | +0.4136 | 0.653 | 0.353 | loadn | 0.147 | 0.105 | +42 | yes |
| ff_cold | ff | -40 | 1.500 | 0.500 | low | low | -0.3000 | -0.4136 | 0.353 | 0.653 | loadp | 0.147 | 0.105 | +42 | yes |
| sf | sf | 27 | 1.500 | 0.500 | nom | nom | +0.3000 | +0.4866 | 0.644 | 0.344 | loadn | 0.167 | 0.133 | +35 | yes |
| sf | sf | 27 | 1.500 | 0.500 | nom | nom | -0.3000 | -0.4866 | 0.344 | 0.644 | loadp | 0.167 | 0.133 | +35 | yes |
| fs | fs | 27 | 1.500 | 0.500 | nom | nom | +0.3000 | +0.5443 | 0.656 | 0.356 | pcasp | 0.120 | 0.096 | +25 | yes |
| fs | fs | 27 | 1.500 | 0.500 | nom | nom | -0.3000 | -0.5443 | 0.356 | 0.656 | pcasn | 0.120 | 0.096 | +25 | yes |

Every device is saturated at every locked corner. The least margins are the PMOS cascodes at fs (+25 mV) and the loads at ss_hot (+33 mV). On the former sizes (commit 4ce4292, NMOS cascodes of 80 µm at L = 0.5 µm) they were the NMOS cascodes at ss_hot (+18 mV) and the PMOS cascodes at fs (+29 mV). The swing is measured around the output common mode, which is within 6 mV of VCM here.

## Common-mode loop

The loop is broken at the gate of `cmsense`. The gate is moved to a node `senseg` that follows the sense node at DC through 1 GH and is driven for AC through 1 F, and a 55 fF replica on the sense node stands in for the gate's load. The loop gain is T = −v(sense)/v(senseg) from 10 Hz to 10 GHz at 40 points a decade, with the inputs at VCM and 1 pF on each output. T0 is read at 10 Hz, the UGB is interpolated on a log frequency axis, and the phase margin is 180° plus the phase of T there. A response whose phase at 10 Hz lies more than 10° from zero (an inverted loop), or whose gain does not cross 0 dB exactly once, gives no figures.

Made by `python3 -m atalaya.study cmloop --design npath300` on commit ce68c07:

| corner | process | temp (C) | vdda (V) | vcm (V) | res | cap | T0 (dB) | UGB (MHz) | PM (deg) |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 27 | 1.500 | 0.500 | nom | nom | 42.6 | 31.4 | 65.5 |
| ss_hot | ss | 85 | 1.500 | 0.500 | high | high | 40.9 | 29.1 | 66.2 |
| ff_cold | ff | -40 | 1.500 | 0.500 | low | low | 44.2 | 35.3 | 64.1 |
| sf | sf | 27 | 1.500 | 0.500 | nom | nom | 42.5 | 30.1 | 64.9 |
| fs | fs | 27 | 1.500 | 0.500 | nom | nom | 42.0 | 30.3 | 67.1 |

The margin stays between 64.1° and 67.1°, above the 45° that the CMFB loop needs, as it did on the former sizes (commit 4ce4292). Loads of 1.5 µm, which the sizing searched for a while, took it to 50.2° to 54.3° (commit 891e9a0), because `cmload` takes the load's length and its gates set the loop's second pole. Note that the replica is about three times the gate's own cgg, which reads 18.4 fF at tt, so the table errs on the low side of the margin. The loop gain at low frequency agrees within 1 dB with a DC step of the opened loop (`tests/test_study.py`).

## Crossings

The crossings are the corners of the specification's ranges that the locked corners leave out. Each is run open loop with both inputs at VCM (no servo), so the symmetric cell sits at its balanced operating point. The differential gain is read at 1 Hz, the UGB and phase margin as for the common-mode loop, and the output common mode and the vdda current (the 10 µA reference included) from the operating point. The swing margin is the least over both swing points of each stack device, and the table gives the device with the least of those.

Made by `python3 -m atalaya.study crossings --design npath300` on commit ce68c07:

| crossing | process | temp (C) | vdda (V) | vcm (V) | res | cap | gain (dB) | UGB (MHz) | PM (deg) | output cm (V) | idd (mA) | worst device | margin (mV) | saturated |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_low | ss | -40 | 1.425 | 0.475 | nom | nom | 57.5 | 356.0 | 74.0 | 0.460 | 0.492 | cmtail | +17 | yes |
| ff_hot_low | ff | 85 | 1.425 | 0.475 | nom | nom | 52.8 | 262.0 | 71.6 | 0.485 | 0.549 | pcasn | -69 | no |
| tt_hot_lowres_high | tt | 85 | 1.575 | 0.525 | low | low | 55.3 | 282.5 | 70.3 | 0.529 | 0.552 | loadn | +39 | yes |
| ss_hot_lowpass | ss | 85 | 1.500 | 0.500 | low | low | 54.8 | 285.7 | 69.8 | 0.497 | 0.541 | loadn | +33 | yes |
| ff_cold_highpass | ff | -40 | 1.500 | 0.500 | high | high | 58.2 | 366.2 | 74.2 | 0.503 | 0.529 | loadn | +42 | yes |
| fs_cold_low | fs | -40 | 1.425 | 0.475 | nom | nom | 56.8 | 362.4 | 73.3 | 0.477 | 0.539 | loadn | +36 | yes |
| fs_hot_high | fs | 85 | 1.575 | 0.525 | nom | nom | 54.0 | 254.2 | 72.0 | 0.532 | 0.562 | pcasn | -107 | no |
| sf_cold_low | sf | -40 | 1.425 | 0.475 | nom | nom | 57.3 | 338.5 | 74.6 | 0.456 | 0.464 | cmtail | -7 | no |
| sf_hot_high | sf | 85 | 1.575 | 0.525 | nom | nom | 56.0 | 287.5 | 70.5 | 0.524 | 0.534 | loadn | +36 | yes |
| ff_hot_high | ff | 85 | 1.575 | 0.525 | nom | nom | 54.8 | 268.3 | 71.5 | 0.534 | 0.556 | pcasn | -43 | no |
| ss_cold_high | ss | -40 | 1.575 | 0.525 | nom | nom | 59.0 | 375.4 | 74.2 | 0.515 | 0.513 | loadn | +43 | yes |

Gain stays between 52.8 and 59.0 dB and the phase margin between 69.8° and 74.6°. The output common mode lies between 19 mV below and 10 mV above VCM. Four crossings miss the swing, the same four as on the former sizes (commit 4ce4292), which gave −63, −99, −40 and −6 mV:

| crossing | device | margin (mV) | cause |
|---|---|---|---|
| ff_hot_low | `pcasn` | −69 | hot fast PMOS, threshold too low for pair and cascode |
| fs_hot_high | `pcasn` | −107 | the same |
| ff_hot_high | `pcasn` | −43 | the same |
| sf_cold_low | `cmtail` | −7 | cold slow PMOS at 1.425 V, CMFB tail V_SD short |

At the first three the output that swings up leaves its PMOS cascode in triode. The pair and its cascode share about one PMOS threshold between the pair's gate and the top of the swing, and at 85 °C with a fast PMOS that span no longer holds both saturation voltages and 0.15 V. The DC gain and phase margin still meet their rows there. These crossings stay listed in `signoff/pending` until the design is mended.
