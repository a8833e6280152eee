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

The differential input is split symmetrically around VCM and bisected between −50 mV and +50 mV until outp − outn is within 10 µV of +0.3 V, then of −0.3 V. At each of the two points the margin |V_DS| − |V_DSAT| is read for the eleven devices of the main stack (`tail`, `inp`, `inn`, `pcasn`, `pcasp`, `ncasn`, `ncasp`, `loadn`, `loadp`, `cmloadn`, `cmloadp`). The table gives the device with the least margin. A device counts as saturated at a margin of zero or more.

Made by `python3 -m atalaya.study headroom --design npath300`:

| corner | process | temp (C) | vdda (V) | vcm (V) | res | cap | outp-outn (V) | input (mV) | outp (V) | outn (V) | worst device | vds (V) | vdsat (V) | margin (mV) | saturated |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 27 | 1.500 | 0.500 | nom | nom | +0.3000 | +0.3392 | 0.664 | 0.364 | ncasn | 0.155 | 0.104 | +51 | yes |
| tt | tt | 27 | 1.500 | 0.500 | nom | nom | -0.3000 | -0.3392 | 0.364 | 0.664 | ncasp | 0.155 | 0.104 | +51 | yes |
| ss_hot | ss | 85 | 1.500 | 0.500 | high | high | +0.3000 | +0.4277 | 0.664 | 0.364 | ncasn | 0.135 | 0.125 | +10 | yes |
| ss_hot | ss | 85 | 1.500 | 0.500 | high | high | -0.3000 | -0.4277 | 0.364 | 0.664 | ncasp | 0.135 | 0.125 | +10 | yes |
| ff_cold | ff | -40 | 1.500 | 0.500 | low | low | +0.3000 | +0.2838 | 0.663 | 0.363 | loadn | 0.181 | 0.104 | +78 | yes |
| ff_cold | ff | -40 | 1.500 | 0.500 | low | low | -0.3000 | -0.2838 | 0.363 | 0.663 | loadp | 0.181 | 0.104 | +78 | yes |
| sf | sf | 27 | 1.500 | 0.500 | nom | nom | +0.3000 | +0.3237 | 0.659 | 0.359 | ncasn | 0.155 | 0.102 | +53 | yes |
| sf | sf | 27 | 1.500 | 0.500 | nom | nom | -0.3000 | -0.3237 | 0.359 | 0.659 | ncasp | 0.155 | 0.102 | +53 | yes |
| fs | fs | 27 | 1.500 | 0.500 | nom | nom | +0.3000 | +0.4281 | 0.669 | 0.369 | pcasp | 0.115 | 0.095 | +20 | yes |
| fs | fs | 27 | 1.500 | 0.500 | nom | nom | -0.3000 | -0.4281 | 0.369 | 0.669 | pcasn | 0.115 | 0.095 | +20 | yes |

Every device is saturated at every locked corner. The least margins are `ncasn` and `ncasp` at ss_hot (+10 mV) and the PMOS cascodes at fs (+20 mV). Note that the output common mode settles 9 to 19 mV above VCM (outp + outn over 2 is 0.509 V to 0.519 V here), and the study has not traced the cause. The swing is measured around that common mode, not around VCM.

## Common-mode loop

The loop is broken at the gate of `cmsense`. The gate is moved to a node `senseg` that follows the sense node at DC through 1 GH and is driven for AC through 1 F, and a 55 fF replica on the sense node stands in for the gate's load. The loop gain is T = −v(sense)/v(senseg) from 10 Hz to 10 GHz at 40 points a decade, with the inputs at VCM and 1 pF on each output. T0 is read at 10 Hz, the UGB is interpolated on a log frequency axis, and the phase margin is 180° plus the phase of T there. A response whose phase at 10 Hz lies more than 10° from zero (an inverted loop), or whose gain does not cross 0 dB exactly once, gives no figures.

Made by `python3 -m atalaya.study cmloop --design npath300`:

| corner | process | temp (C) | vdda (V) | vcm (V) | res | cap | T0 (dB) | UGB (MHz) | PM (deg) |
|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 27 | 1.500 | 0.500 | nom | nom | 48.2 | 33.3 | 66.6 |
| ss_hot | ss | 85 | 1.500 | 0.500 | high | high | 46.5 | 30.4 | 66.8 |
| ff_cold | ff | -40 | 1.500 | 0.500 | low | low | 49.6 | 38.5 | 65.8 |
| sf | sf | 27 | 1.500 | 0.500 | nom | nom | 48.0 | 31.8 | 66.4 |
| fs | fs | 27 | 1.500 | 0.500 | nom | nom | 47.7 | 32.1 | 68.2 |

The margin stays between 65.8° and 68.2°, well above the 45° that the CMFB loop needs. Note that the replica is about three times the gate's own cgg, which reads 18.4 fF at tt. With 18.4 fF in its place, a run gave 38.0 MHz and 64.2° at tt, 34.2 MHz and 64.5° at ss_hot, and 44.6 MHz and 63.2° at ff_cold.

## Crossings

The crossings are the corners of the specification's ranges that the locked corners leave out. Each is run open loop with both inputs at VCM (no servo), so the symmetric cell sits at its balanced operating point. The differential gain is read at 1 Hz, the UGB and phase margin as for the common-mode loop, and the output common mode and the vdda current (the 10 µA reference included) from the operating point. The swing margin is the least over both swing points of each stack device, and the table gives the device with the least of those.

Made by `python3 -m atalaya.study crossings --design npath300`:

| crossing | process | temp (C) | vdda (V) | vcm (V) | res | cap | gain (dB) | UGB (MHz) | PM (deg) | output cm (V) | idd (mA) | worst device | margin (mV) | saturated |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_low | ss | -40 | 1.425 | 0.475 | nom | nom | 61.2 | 377.6 | 74.2 | 0.476 | 0.529 | tail | +62 | yes |
| ff_hot_low | ff | 85 | 1.425 | 0.475 | nom | nom | 55.2 | 257.8 | 72.7 | 0.499 | 0.554 | pcasn | -75 | no |
| tt_hot_lowres_high | tt | 85 | 1.575 | 0.525 | low | low | 58.3 | 284.6 | 70.9 | 0.544 | 0.560 | pcasn | +29 | yes |
| ss_hot_lowpass | ss | 85 | 1.500 | 0.500 | low | low | 58.2 | 288.1 | 70.2 | 0.513 | 0.549 | ncasn | +10 | yes |
| ff_cold_highpass | ff | -40 | 1.500 | 0.500 | high | high | 61.7 | 385.6 | 74.6 | 0.513 | 0.570 | loadn | +78 | yes |
| fs_cold_low | fs | -40 | 1.425 | 0.475 | nom | nom | 60.3 | 380.6 | 73.7 | 0.488 | 0.580 | inp | +70 | yes |
| fs_hot_high | fs | 85 | 1.575 | 0.525 | nom | nom | 54.0 | 241.4 | 73.7 | 0.548 | 0.566 | pcasn | -93 | no |
| sf_cold_low | sf | -40 | 1.425 | 0.475 | nom | nom | 61.1 | 357.9 | 74.8 | 0.472 | 0.498 | tail | +30 | yes |
| sf_hot_high | sf | 85 | 1.575 | 0.525 | nom | nom | 59.6 | 290.3 | 71.0 | 0.539 | 0.543 | ncasn | +36 | yes |
| ff_hot_high | ff | 85 | 1.575 | 0.525 | nom | nom | 56.7 | 269.1 | 72.4 | 0.549 | 0.564 | pcasn | -65 | no |
| ss_cold_high | ss | -40 | 1.575 | 0.525 | nom | nom | 62.3 | 399.0 | 74.4 | 0.526 | 0.554 | loadn | +76 | yes |

Gain stays between 54.0 and 62.3 dB and the phase margin between 70.2° and 74.8°. The output common mode lies between 3 mV below and 24 mV above VCM. Three crossings miss the swing, all at 85 °C with a fast PMOS:

| crossing | device | V_DS at the high output (V) | V_DSAT (V) |
|---|---|---|---|
| ff_hot_low | `pcasp` | 0.054 | 0.129 |
| fs_hot_high | `pcasp` | 0.050 | 0.142 |
| ff_hot_high | `pcasp` | 0.060 | 0.125 |

At those points the output that swings up leaves its PMOS cascode in triode, while the tail still has 0.55 V to 0.68 V of V_SD. These crossings stay listed as misses until the design is mended.
