# atalaya-npath

atalaya is a gm/ID and equation sizing tool for active harmonic-rejection N-path filters on the sky130 PDK. It is proved on npath300, an 8-phase filter built as four differential paths, each with a telescopic fully differential OTA. Today the tool builds gm/ID tables from the kit's models, sizes the OTA and the bias cell from them and predicts their figures at every locked corner, emits their views, and the flow draws both cells and signs them off.

## Running

You need the tools listed below on your PATH. From the project root, the main job is:

    make signoff

It installs the package, builds the gm/ID tables, sizes the OTA and the bias cell, emits their views, netlists the schematics with xschem, draws the layouts with Magic and runs `signoff run signoff/npath300.toml` on what it has just built.

The tests are:

    make check

It builds every netlist and layout from source, runs pytest, then runs `signoff run signoff/npath300.toml` whole. It fails when either pytest or sign-off fails, and it prints `signoff/pending` at the end. CI runs `.ci/run`, which installs the package, builds the tables, sizes the OTA and emits its views in that order, fails if the committed generated files differ from that fresh run, and then runs exactly this command.

## Required tools

| tool | used for |
|---|---|
| Python 3.11 or later, with pip | atalaya itself, with numpy, scipy, jinja2, matplotlib and pytest |
| GNU make | the flow |
| xschem | netlisting the emitted schematic |
| Magic | drawing the layout from the emitted Tcl script |
| ngspice, netgen, KLayout | simulation, LVS and DRC, run by `signoff` |
| `signoff` | the project's sign-off |
| sky130A PDK | under `$PDK_ROOT` (default `/opt/pdk`) |

## Sign-off

The project needs the `signoff` command, which judges what the flow has built. It runs the kit's DRC and LVS, extracts parasitics, runs the testbenches on the extracted netlists at each corner and holds every figure against the specification. The project configures it in `signoff/npath300.toml`, which includes the locked limits. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and its exit status is 0.

Each row of `signoff/pending` is a check or specification row that is not met yet. It is still run and printed. Read `signoff help` for the configuration and the verdicts.

## Flow targets

| target | does |
|---|---|
| `make lut` | `atalaya lut` for nfet_01v8_lvt and pfet_01v8_lvt at every locked corner, into `build/lut/` |
| `make size` | `atalaya size ota --dc-gain 50 --pm 60 --load 1p`, then `atalaya size npath --fclk 300e6 --gain 10 --bw 8e6`, after the tables |
| `make emit` | `atalaya emit --design npath300`, after the sizing |
| `make netlist` | xschem writes `build/netlist/CELL.spice` from each emitted schematic |
| `make layout` | Magic runs each emitted script, which writes `build/gds/CELL.gds` |
| `make build` | emit, netlist and layout |
| `make test` | pytest |
| `make signoff` | build, then sign-off |
| `make check` | build, pytest and sign-off, then the pending list |
| `make bench-lut` | rebuilds the tables from scratch and prints the time; a benchmark, not a test |
| `make bench-size` | runs `atalaya size npath` once and prints its time; a benchmark, not a test |
| `make clean` | removes `build/` |

Set `PDK_ROOT` if your PDK is not under `/opt/pdk`.

## The atalaya command

| command | state |
|---|---|
| `atalaya lut --device nfet_01v8_lvt --corners tt,ss,ff,sf,fs` | writes the gm/ID tables of each device at each named corner |
| `atalaya size ota --dc-gain 50 --pm 60 --load 1p` | sizes the OTA, its enable kicks and the bias cell, writes them into `designs/npath300/design.toml`, and prints and writes their predictions |
| `atalaya emit --design npath300` | writes each cell's xschem schematic and symbol, its testbenches and its Magic script |
| `atalaya size npath --fclk 300e6 --gain 10 --bw 8e6` | sizes the switches, weight resistors, RF, CF and second pole from the periodic model, writes them into `designs/npath300/design.toml`, and prints and writes the filter's predictions |
| `atalaya check` | not built yet; it exits with an error |

A corner is named by its locked name (ss_hot) or by its process (ss), which stands for every locked corner with that process, with its temperature and passive corners. A name that `signoff/npath300.limits.toml` does not hold is an error. `--device` takes a comma list, and `--plot` also writes gm/ID, gm/gds and fT curves as PNG beside the tables.

`atalaya lut` runs one single-threaded ngspice process a device and corner, each in its own folder under `build/lut/runs/`, side by side on the cores, and writes `build/lut/DEVICE/CORNER.npz`. Each table holds ID, gm, gds, gmb, V_TH, V_DSAT and the capacitances per µm of width against |V_GS| (25 mV steps), |V_DS|, V_SB, L (0.35 µm to 8 µm) and finger width (0.5 µm to 12 µm). The |V_DS| axis steps 12.5 mV up to 0.5 V and 50 mV from there to 1.5 V, so that gds read 50 mV to 100 mV above V_DSAT is within 3 % of ngspice's own value. The capacitances are BSIM4's intrinsic C_xy = dQ_x/dV_y (cgg, cgs, cgd, cdd, cdg, cds, csg, csd and css), the overlaps cgso and cgdo, and the drain junction capbd. Note that cgs and cgd are stored as magnitudes, while cdg, cds, csg, csd and css keep BSIM4's sign, which is the same for a pfet as for an nfet. A table also holds the drain junction capacitance per area and perimeter, the res_high_po sheet and end resistance and its substrate capacitance (per µm of length and a fixed part, at each drawn width), and the MIM density of that corner. A table is written whole through a temporary file, so a failed run leaves the old one in place. Tables carry a format number (2 at present), and atalaya refuses a table of another format until you run `atalaya lut` again. Both devices at five corners take about 50 s on 8 cores, and the ten tables take about 1 GB on disk and in memory.

`atalaya size ota` needs those tables, and `atalaya size npath` needs them and the OTA that `size ota` wrote. `size ota` also reads the drawn OTA's wiring capacitance from `designs/npath300/ota_wiring.toml`, which `python3 -m atalaya.wiring --design npath300` writes from `signoff extract` after `make build`. Rerun it, and then `make emit`, when the OTA's sizes or layout generator change; a test fails while the committed file differs from the layout. Each refuses a request that it can't meet, names the constraint that binds, and writes nothing then. The OTA's method, its predictions and the extracted figures beside them are in `doc/ota.md`, those of the bias cell in `doc/bias.md`, and the method and predictions of the N-path part in `doc/npath.md`. `designs/npath300/predictions.json` holds every prediction for each locked corner, and the `ota` testbench's post script `benches/post/ota.py` prints `gain_error_db` and `ugb_error_pct` against it for the corner that `signoff` runs.

`atalaya emit` reads `designs/npath300/design.toml` and checks it before it writes anything. A missing field, a garbled value or a kit other than sky130 stops it with a message that names the file and the field, and no file is written. Every output is written whole through a temporary file, and a file whose text has not changed is left alone.

| output | contents |
|---|---|
| `designs/npath300/design.toml` | sizes, written by `atalaya size ota` and `atalaya size npath` |
| `designs/npath300/ota_wiring.toml` | the drawn OTA's wiring capacitance on the nodes of its half circuit, written by `python3 -m atalaya.wiring` |
| `designs/npath300/predictions.json` | predictions per locked corner, written by `atalaya size ota` and `atalaya size npath` |
| `designs/npath300/xschem/CELL.sch` | schematic of kit symbols and subcell symbols, each pin joined to its net by a label, for `ota`, `bias`, `branch`, `branch_side`, `driver`, `path` and `npath300` |
| `designs/npath300/xschem/CELL.sym` | symbol with the cell's pins in port order |
| `designs/npath300/benches/ota.sp` | OTA testbench deck |
| `designs/npath300/benches/core_startup.sp`, `core_supply.sp` | testbench decks of the bias cell with four OTAs |
| `designs/npath300/benches/gain.sp` | gain testbench of the whole filter, on the schematic until it is drawn |
| `designs/npath300/benches/harmonics.sp` | harmonic-rejection testbench of the filter: tones at fclk, 3·fclk and 5·fclk, each in a run of its own, and a run without a tone |
| `designs/npath300/benches/sweep.sp` | response of the filter around fclk: offset tones on a 2 MHz grid and the 50 MHz tone, in one run |
| `designs/npath300/benches/loop.sp` | loop gains of the OTA and its CMFB in path 0 of the closed filter, clocks held in four intervals, by AC current injection |
| `designs/npath300/benches/psrr.sp` | supply rejection of the filter: ripple on `vdda` and on `vddd`, each alone at a baseband offset and at fclk plus that offset, a tone at fclk for the passband gain and a run with neither |
| `designs/npath300/magic/CELL.tcl` | Magic script that draws the cell and writes its GDS, for `ota` and `bias` |

The generated files are committed, and each says which command wrote it. Change the request or the tool and run `make emit` rather than editing them, because CI compares the committed files with a fresh run of the tables, the sizing and the emission. Tables and GDS go to `build/` and are never committed.

## Characterisation outside CI

The OTA's output swing, common-mode loop and the crossings of the specification's ranges are measured by a study that CI does not run:

    python3 -m atalaya.study headroom --design npath300
    python3 -m atalaya.study cmloop --design npath300
    python3 -m atalaya.study crossings --design npath300
    python3 -m atalaya.study core --design npath300
    python3 -m atalaya.study loads --design npath300

Each prints a markdown table. The `loads` study puts the OTA's predictions beside a copy of the `ota` testbench at 0.3 pF, 1 pF and 3 pF on the extracted cell at tt, ss_hot and ff_cold (`--loads`, `--corners` and `--netlist schematic` change that). The tone testbenches of the filter have a second simulation of their own, which runs the shared sweep run against one run a tone on a mismatch sample at tt and prints the difference at each offset:

    python3 -m atalaya.tone_study images --seed 7

The loop testbench has two: double injection at broken wires on a copy of the netlist at tt, and probe tones in the clocked filter at ss_hot and ff_cold against the held intervals:

    python3 -m atalaya.loop_study probe
    python3 -m atalaya.loop_study clocked

The supply-rejection testbench runs on one mismatch sample at tt, where its differential figure is real, beside an AC run of the held clocks on the same sample:

    python3 -m atalaya.psrr_study --seed 7

After a `signoff run`, the CPU that ngspice spent on each testbench and corner is tabulated from the run's logs by

    python3 -m atalaya.tone_study cpu

Every testbench deck prints ngspice's analysis time, and the post scripts of the tone testbenches also print it as `cpu_s`. `doc/npath.md` keeps these tables from a named run, with the figures of the filter on the schematic and the planted faults `weight_half`, `weight_half_design` and `rf_half`.

The `core` study runs the bias cell's testbenches through `signoff sim` on the extracted cells, so it needs `make build` first. `doc/ota_study.md` gives the OTA's latest tables, `doc/ota.md` the OTA's design and its figures on the schematic and the extracted layout, `doc/bias.md` the bias cell with its figures and crossings, and `doc/design_review.rst` the design-review findings with what covers each.

## Design file rules

| field | rule |
|---|---|
| `design.name` | the folder name |
| `design.kit` | `sky130` |
| `design.vdd`, `design.vcm`, `ota.iref`, `ota.load` | positive and finite, with vcm below vdd |
| `ota.devices.ROLE` | `w`, `l` and `nf` for every role the OTA sizes, with l of at least 0.35 um, nf a whole number and w/nf of at least 0.42 um |
| `ota.sense` | `w` of at least 0.35 um, `l` positive, `segments` a whole number, every other entry positive |
| `ota.kick` | `vnc_side` and `pbias_side` of 2 um to 30 um, the MIM generator's range |
| `bias.reference_current` | positive and finite |
| `bias.decoupling_side` | 2 um to 30 um |
| `bias.devices.ROLE` | as for `ota.devices`, for every role the bias cell sizes |
| `bias.resistors` | `width` of at least 0.35 um, `reference_segments` a whole number, `reference_length` and `divider_length` positive, `divider_units` two whole numbers (units above and below vcm) |
