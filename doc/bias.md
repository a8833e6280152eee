# Bias

The bias cell of npath300 gives each of the four OTAs its 10 µA reference current and gives all of them the common-mode reference VCM. The reference is a beta multiplier whose resistor is res_high_po, the same material as the filter's weight and feedback resistors, so the OTAs' gm times those resistors holds over the resistor corners and temperature. When `en` is low every branch is off and the reference sits in its zero-current state, and a start-up branch takes it out of that state once `en` rises.

`atalaya size ota --dc-gain 50 --pm 60 --load 1p` sizes the cell together with the OTA and writes it into the `[bias]` table of `designs/npath300/design.toml`. `atalaya/bias.py` builds the netlist, and `atalaya emit` writes its schematic, symbol, testbenches and Magic script.

## Ports

| pin | direction | description |
|---|---|---|
| `vdda` | supply | 1.5 V |
| `vss` | supply | ground and substrate |
| `en` | input | high is on |
| `vcm` | output | vdda/3, about 0.5 V, decoupled on chip |
| `iref0` to `iref3` | output | about 10 µA each, sourced into one OTA's `iref` pin |

## Circuit

| group | devices | function |
|---|---|---|
| reference | `mn1`, `mn2`, `rref0`, `rref1`, `mp1`, `mp2` | `mn1` is a diode, `mn2` is four times its width over the two-segment resistor, and the PMOS mirror `mp1`, `mp2` forces equal currents. The running state has vgs(mn1) = vgs(mn2) + I·R. |
| outputs | `mpo0` to `mpo3` | copies of the PMOS mirror, one to each OTA |
| start-up | `msk`, `mse`, `msi`, `msr` | `msr` holds node `k` low while `en` is low. When `en` rises, `mse` and `msi` inject current into `nb` until `msk`, a one-finger copy of the mirror, pulls `k` to vdda and turns `msi` off. |
| enable | `meip`, `mein`, `mnoff`, `mpoff` | `en` low holds `nb` at vss and `pb` at vdda |
| VCM | `mpv`, `rdiv0` to `rdiv5`, `cvcm` | a divider of four units above `vcm` and two below, switched at the top by `mpv` and decoupled by a MIM |

The start-up branch carries no current once the reference runs, because nothing pulls `k` down while `en` is high, and none in power-down, because `mse` is off. Without it the reference stays in its zero-current state after `en` rises. The fault `no_startup` (`tests/faults/no_startup.patch`) removes it from the schematic and the layout, and `signoff run` requires that the row `core_ref_startup` then fails.

The mirror devices are drawn common-centroid with a dummy at each end of their rows (`mn2 mn2 mn1 mn2 mn2` in units of two fingers, and the six PMOS devices mirrored about the middle). The reference resistor and the divider are unit segments with a dummy at each end, and every NMOS and PMOS group sits in its own tap ring.

### Enable kicks in the OTA

Each OTA makes its own cascode voltage `vnc` and PMOS bias `pbias` from its reference current, and both of these nodes start from their off rails. With only the 2 µA `vncstart` leak, `vnc` took about 250 ns to reach the level where the reference cascodes conduct, and the OTA would not accept its reference current until then. The NMOS loads then turned on ahead of the tail, which held the outputs at 0 V before they overshot (design review DR-24).

Two MIMs in the OTA now push both nodes most of the way at once. `ckickvnc` couples the rising `en` into `vnc`, and `ckickpbias` couples the OTA's falling internal `enb` into `pbias`. `atalaya size ota` sizes each one from the node's capacitance in the tables so that the kick moves the node by 75% of its operating level at tt. The kicks carry no static current.

## Sizing

| quantity | rule |
|---|---|
| reference current | 10 µA |
| `mn1` | gm/ID 8 at L = 1 µm, 2 µm fingers |
| `mn2` | four times `mn1` |
| `rref` | two segments whose sum gives vgs(mn1) − vgs(mn2) at 10 µA, with `mn2`'s drain at the PMOS diode and its body effect counted |
| `mp1`, `mp2`, `mpo0` to `mpo3` | gm/ID 8 at L = 1 µm, 4 µm fingers |
| divider | 75 kΩ in six units of 12.5 kΩ, 20 µA at 1.5 V |
| `cvcm` | the divider's 16.7 kΩ times `cvcm` and the gates of four OTAs on `vcm` gives 20 ns |
| switches, `msi`, `mse` | fixed; `mpv` (20 µm) and `mse` at L = 1 µm, because at 0.35 µm their leakage at 85 °C took the power-down current past 5 µA (design review DR-27) |

The predictions in `designs/npath300/predictions.json` under `bias` solve the running state of the reference at every locked corner from the tables, with the corner's resistor, and then the current of one output into an OTA's reference diode. The supply current is that of the reference, the divider and four OTAs fed by the outputs.

## Testbenches

`core_startup` runs the bias cell with four OTAs, each in the closed loop it has in the filter: 33 kΩ and 1.2 pF from each output to the opposite input, 4.1 kΩ from each input to a pin node shared by the four OTAs, 10 pF from each pin node to ground, discharged at the start, and 50 fF on each output. The run starts in power-down, and `en` rises at 20 ns. The settled values come from an operating point with `en` high, and `benches/post/core_startup.py` gives the time from `en` rising after which each waveform stays inside its band. A waveform that ends outside its band gives no figure, so its row fails.

| row | waveform | band | limit |
|---|---|---|---|
| `core_ref_startup` | current into OTA 0's `iref` | 2% | 250 ns |
| `core_vcm_startup` | `vcm` | 5 mV | 130 ns |
| `core_cm_startup` | each OTA's output common mode | 20 mV | 450 ns |
| `core_pin_startup` | both pin nodes | 50 mV | 700 ns |

`core_supply` gives the current of the bias cell and four OTAs on vdda alone, with `en` high (`core_supply_current`, at most the specification's 4 mA) and with `en` low (`core_power_down`, at most 5 µA). The clock drivers on vddd have no power-down, and with the phase inputs held they leak more than the 5 µA of the filter's power-down stretch row at fs.

## Results

The table gives `signoff sim signoff/npath300.toml core_startup core_supply --corner NAME` on the extracted cells of commit ce68c07, where the OTA was resized (`doc/ota.md`), with the predictions that `atalaya size ota` wrote on the same commit.

| corner | output current, predicted (µA) | simulated (µA) | VCM (V) | VCM τ, predicted (ns) | supply, predicted (mA) | simulated (mA) | reference (ns) | VCM (ns) | output cm (ns) | pins (ns) | power-down (µA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10.30 | 10.39 | 0.4956 | 20.3 | 2.253 | 2.269 | 58 | 75 | 337 | 330 | 0.0020 |
| ss_hot | 10.11 | 10.21 | 0.4953 | 25.5 | 2.212 | 2.234 | 67 | 100 | 414 | 313 | 0.0116 |
| ff_cold | 10.28 | 10.25 | 0.4961 | 15.1 | 2.239 | 2.229 | 43 | 84 | 271 | 357 | 0.0004 |
| sf | 10.00 | 9.96 | 0.4948 | 18.4 | 2.100 | 2.093 | 68 | 110 | 353 | 322 | 0.0010 |
| fs | 10.61 | 10.74 | 0.4960 | 23.4 | 2.388 | 2.411 | 56 | 78 | 331 | 345 | 0.0695 |

Every row is met at every locked corner. The output current is predicted within 1.3%, and the supply within 1.0%. VCM settles 4 mV to 5 mV below vdda/3, through the resistance of `mpv` in series with the upper units. The pin nodes settle at the OTA output common mode, 0.485 V to 0.506 V, and no DC current flows from them into the divider.

On commit 1dad717, before the OTA was resized, `signoff run` gave:

| corner | output current, predicted (µA) | simulated (µA) | VCM (V) | VCM τ, predicted (ns) | supply, predicted (mA) | simulated (mA) | reference (ns) | VCM (ns) | output cm (ns) | pins (ns) | power-down (µA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10.29 | 10.32 | 0.4956 | 20.3 | 2.247 | 2.248 | 51 | 75 | 332 | 335 | 0.0020 |
| ss_hot | 9.98 | 10.15 | 0.4953 | 25.5 | 2.172 | 2.210 | 66 | 92 | 408 | 317 | 0.0117 |
| ff_cold | 10.09 | 10.19 | 0.4961 | 15.1 | 2.191 | 2.211 | 43 | 86 | 267 | 360 | 0.0004 |
| sf | 9.93 | 9.89 | 0.4948 | 18.4 | 2.083 | 2.075 | 69 | 111 | 348 | 326 | 0.0011 |
| fs | 10.66 | 10.67 | 0.4961 | 23.4 | 2.391 | 2.386 | 55 | 77 | 326 | 350 | 0.0696 |

with every row met, the output current within 1.7% and the supply within 1.7% of their predictions.

On commit 1dad717 the OTA output common mode still overshot to 0.76 V to 0.96 V during start-up before it settled, which is listed in `signoff/pending` (`atalaya:ota_enable_order`).

## Crossings

The study runs both testbenches on the extracted cells at crossings of the specification's ranges that the locked corners leave out, through `signoff sim`:

    python3 -m atalaya.study core --design npath300

Each crossing takes the process and passive corners of a locked corner and sets its own temperature and supply. The table was made on commit ce68c07 (on commit 1dad717, before the OTA was resized, it gave 144 ns, 417 ns and 3.210 mA where it now gives 146 ns, 422 ns and 3.237 mA).

| crossing | corner | temp (C) | vdda (V) | reference (ns) | VCM (ns) | output cm (ns) | pins (ns) | supply (mA) | power-down (µA) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_low | ss_hot | −40 | 1.425 | 36 | 146 | 422 | 323 | 1.409 | 0.000 |
| ff_hot_low | ff_cold | 85 | 1.425 | 53 | 63 | 260 | 343 | 3.040 | 0.333 |
| ff_hot_high | ff_cold | 85 | 1.575 | 46 | 64 | 264 | 362 | 3.237 | 0.347 |

The supply stays under 4 mA at the hot, fast, low-resistor crossing at 1.575 V, where it is highest. At ss_cold_low, VCM misses its 130 ns budget (146 ns). It is within 5 mV by about 105 ns, and then the OTA outputs' start-up overshoot lifts it by 10 mV. A smaller `cvcm` (16 ns) gave 140 ns there on an earlier sizing, so the miss is not the divider's time constant, and it stays listed (`atalaya:bias_vcm_crossing`) with the overshoot.
