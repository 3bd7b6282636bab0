# dae_agc_primitives

A Python library (`agc_primitives`) that compiles matched SKY130 layout primitives from placement strings, and the blocks of a receiver IF strip built from them. The first block is a forward-AGC IF stage, a MOS port of the circuit in "Design of an IF Amplifier with Low Noise and Wide AGC Range" (section IV.2).

Each primitive is one placement record under `cells/`. The tiler draws it into GDS with klayout.db and the netlister writes its SPICE subcircuit, both from the same record, so LVS between the two checks the tiler against the netlister. Our own structure check then reads the written GDS and refuses a cell whose guard ring is open or missing, whose rows do not end in dummies, or whose matched devices do not share a centroid within one grid step (5 nm).

The forward-AGC stage is drawn as an xschem schematic (`blocks/agc_stage/agc_stage.sch`, generated from the device list in `blocks/agc_stage/schematic.py`). Its layout is drawn from the primitives by `blocks/agc_stage/floorplan.py` (klayout.db) into `build/agc_stage/agc_stage.gds`, and sign-off runs every bench on the extracted netlist. One stage cannot drive the next directly (its outputs sit at about 0.33 V, its inputs at about 0.7 V), so the interstage network `agc_couple` joins them: a pfet capacitor in each side with its well on the driving stage, and a bias resistor from the next stage's VICM. It is a cell of its own (`blocks/agc_couple/schematic.py`, `blocks/agc_couple/floorplan.py`, records `agc_couple_cp`, `agc_couple_cn` and `agc_couple_rb`), signed off like the others.

Every bench sets the stage between the neighbours it has in a strip: its inputs come through a network from a source at its own VOCM, and each output drives a second stage's input through another network, which in turn drives a third stage, so that the second stage is loaded as in a strip. The benches and their post scripts:

| Bench | Deck | Post script | Figures |
|---|---|---|---|
| gain | `blocks/agc_stage/benches/gain.sp` | `blocks/agc_stage/measure/gain.py` | maximum gain, range, linearity, CM shift, supply current, bandwidth |
| hd3 | `blocks/agc_stage/benches/hd3.sp` | `blocks/agc_stage/measure/hd3.py` | HD3 at 100 mV peak at the pins, and that amplitude |
| noise | `blocks/agc_stage/benches/noise.sp` | | noise at the pins, its rise at 12 dB reduction |
| offset | `blocks/agc_stage/benches/offset.sp` | | offset under mismatch |
| settle | `blocks/agc_stage/benches/settle.sp` | `blocks/agc_stage/measure/settle.py` | start-up and CM step at both ends of V_AGC |
| cm_loop | `blocks/agc_stage/benches/cm_loop.sp` | `blocks/agc_stage/measure/cm_loop.py` (runs the deck on a copy of the netlist with the loop broken) | CM loop gain, phase margin, compensation capacitor |
| startup | `blocks/agc_stage/benches/startup.sp` | `blocks/agc_stage/measure/startup.py` | start-up at nine values of V_AGC inside the range |
| two_stage | `blocks/agc_stage/benches/two_stage.sp` | `blocks/agc_stage/measure/startup.py` | two stages in a row: the second's gain, both stages' DC state, the second's start-up |
| ramp | `blocks/agc_stage/benches/ramp.sp` | `blocks/agc_stage/measure/ramp.py` | output CM against its static value during a 10 us V_AGC ramp |
| interstage | `blocks/agc_couple/benches/interstage.sp` | `blocks/agc_couple/measure/interstage.py` | the network's loss, corner, plate, bias noise and capacitance |

IREF is a deck parameter, and every locked row is also run at both ends of its band (18 and 22 uA). A row at the ends sets the deck parameter `iref_ends` (or `cm_ends` for the AGC pins' common mode), and the gain, HD3, noise and settle decks then run both ends one after the other in one run and name each figure for its end (`gain_max_iref18_db`); the post scripts read which ends a run holds from `SIGNOFF_IREF_ENDS` and `SIGNOFF_CM_ENDS` through `agc_primitives.records`. The design notes are in `blocks/agc_stage/notes.rst` and `blocks/agc_couple/notes.rst` (listed in `doc/index.rst`), the review findings in `doc/design_review.rst`.

The sizing code recomputes the paper's relations for MOS from a table of the characterised devices and prints them at the 30 points of the specification (`python3 blocks/agc_stage/sizing.py`). The tables, `agc_primitives/data/device_table.csv` (currents and conductances) and `agc_primitives/data/device_noise.csv` (drain noise at 10 MHz, for the noise budget), are written by `python3 -m agc_primitives.characterise` with ngspice and are committed; their tests compare them with a fresh ngspice run.

## Fresh machine

The main job builds every layout and netlist from source (the schematics are netlisted by xschem, one at a time), runs the structure check and signs off:

    make

The tests:

    make test

Each command sets up its own Python environment first, so nothing needs to be installed by hand. A missing `.venv` is created with `python3 -m venv --system-site-packages` (the system's site packages are kept, so that a KLayout module installed with the system is found). Then the project is installed into it, editable and with its test extra, whenever `pyproject.toml` is newer than the last install (the stamp `.venv/.installed`), so a second run installs nothing. Every recipe runs with `.venv/bin` first on PATH, and so do the post scripts that `signoff run` starts (`python3 blocks/agc_stage/measure/gain.py`). The Makefile also sets `OPENBLAS_NUM_THREADS=1` for them, as each ngspice run has one thread. `.ci/run` calls `make test` and `make` on a fresh clone, as CI does, and prints the pending list at the end.

## Tools the project needs

Both commands expect Python 3.11 or newer as `python3`, with its `venv` module, and the tools below on PATH. Each command checks its tools before it starts and stops with one line that names the first one missing (for example `missing tool: xschem`).

| Tool | Used for | `make` | `make test` |
|---|---|---|---|
| `signoff` | the project's sign-off: the kit's DRC and Magic's full rules, LVS with Magic and netgen, extraction (also `signoff extract`, which `make views` runs for every block), the specification's benches and the faults | yes | no |
| Magic | DRC and extraction inside the sign-off | yes | no |
| netgen | LVS inside the sign-off | yes | no |
| xschem | netlisting the schematics | yes | yes |
| ngspice | the device characterisation, the sizing comparisons and the benches | yes | yes |
| sky130A in `$PDK_ROOT` | the kit's devices, rules and models | yes | yes |

`make` runs `signoff run signoff/agc_stage.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list (`signoff/pending`), which CI prints at the end of every run.

The Python packages are those in `pyproject.toml`: klayout (its `klayout.db` draws the layouts), numpy, scipy (the monotone cubic interpolation of the gain post script), jinja2, and pytest for the tests. The first run takes from PyPI those that the system's site packages lack. Every package named in the requirements is served, so none is replaced.

## Placement records

A record holds the placement string, the unit device, a table for each device label, the dummy net and the guard ring. The string lists rows from bottom to top, separated by `/`. Each character is one unit, `D` is a dummy and every other capital letter names a device. The common-centroid pair with two rows of six units looks like this:

```toml
placement = "DABBAD/DBAABD"
kind = "pair"

[unit]
device = "pfet_01v8_lvt"   # or nfet_01v8_lvt
w = 2.0                    # um, per unit
l = 0.5

[device.A]
d = "DA"
g = "GA"
s = "S"

[device.B]
d = "DB"
g = "GB"
s = "S"

[dummy]
net = "VDD"                # gate, source and drain of every dummy

[ring]
kind = "ntap"              # ptap for NMOS, ntap (n+ ring on the n-well) for PMOS
net = "VDD"                # also the body of every unit
```

The kinds differ in what the parser demands of the devices:

| Kind | Devices | Rule |
|---|---|---|
| `pair` | two nfet or pfet lvt | one source net |
| `mirror` | a reference and one or more outputs | one gate net, one source net, exactly one reference with d = g |
| `quad` | two pfet lvt diode loads | each d = g, one source net, which is also the n-well and ring net |
| `loads` | two nfet lvt source-follower loads | each d = g on one common net, a source net of its own for each, neither the ring net |
| `split` | a pair with split tails, two nfet or pfet lvt | a gate, a drain and a source net of its own for each device, neither source on the ring net |
| `single` | one nfet or pfet lvt that matches nothing, in units with end dummies | one device |
| `resistors` | res_high_po units, `p`, `n` and `connect = "series"` or `"parallel"` per device | p+ ring |
| `tapring` | none | a `[ring]` table that also gives the inner box (`width`, `height` in um) |

A resistor record names the model (`res_high_po_0p35` or `res_high_po_0p69`) and the body length `l` instead of W and L. A series device runs through its units in placement order, bottom row first, and every second unit is turned over so that neighbours in a row meet in the same channel.

MOS units must have W of at least 0.42 um and L of at least 0.35 um, on the 5 nm grid. A bad record is refused with one line that names the file, the row and the column, and nothing is written. The sizes of every primitive are in `doc/primitives.rst`, which `python3 doc/primitives.py` writes from the records. Every device of the stage's schematic and of the network's is held by a record (the `agc_` cells, with `loads_n_4x22` for the loads) at its nets and sizes, and the table names the schematic devices a record holds only where every one of its devices agrees with its schematic in nets, model and total size.

## Layout

Every MOS unit is a single-finger transistor with its own diffusion. The source strap runs down in met1 to the tracks below its row, and the gate and drain straps run up to the tracks above it. A resistor unit is one res_high_po body with a contact head at each end, and its straps run from the heads to the channels above and below. Each track is a met2 line of one net. Every channel is as deep as the deepest channel on its side of a row, so rows that hold different devices (`DABAD/DBBBD/DABAD`) still sit at one pitch and keep a symmetric placement's centroids together. A net with tracks in more than one channel is joined by a met3 strap at the right of the array, and the ring net's tracks land on the ring. MOS arrays with more than one row get a body tie across the ring between rows, so that no diffusion is further than 15 um from a tap (Magic's latch-up rule LU.3 failed on the large quad without them). Every port is labelled on metal in the top cell.

The stage's layout stacks the cells that hold both halves of the signal path on the stage's axis, with OUTP, S1 and INP brought out to met3 trunks on the left of the column and OUTN, S2 and INN to mirrored trunks on the right. One met4 bus for each net runs across the stage above the column, and the other cells, in wings beside the column and in a row above the buses, bring their nets out to met3 lines at their right that land on the buses. The ports are labelled on their buses or trunks. `make views` then has `signoff extract` write Magic's netlists of the stage and the network (`build/agc_stage/agc_stage.spice`, `build/agc_couple/agc_couple.spice`) and folds their parallel units into one instance each with `m` (`python3 -m agc_primitives.extracted`), which sign-off simulates in place of the 908 and 132 single units. `python3 blocks/agc_stage/picture.py` writes the picture in `blocks/agc_stage/layout.png` from the built GDS.

Tap rings have no device, and the sign-off's LVS refuses an analog cell whose schematic holds none, so their LVS rows stay pending with a reason starting with `tool:`. Our structure check stands in for them, and the same ring is the body net in the LVS of every other primitive.

## Layout of the repository

| Path | Contents |
|---|---|
| `agc_primitives/` | placement records and their parser, device table, layers and rules, units, tiler, netlister, structure check, build command, the folding of extracted netlists, and what every block uses: the placement and routes of a block's layout (`floorplan.py`), the schematic writer (`schematic.py`) and the post scripts' table reader (`records.py`) |
| `cells/` | placement records, one per primitive size |
| `blocks/NAME/` | one block: its device list and the schematic it writes (`schematic.py`, `NAME.sch`), its floorplan (`floorplan.py`), its make rules (`block.mk`), the ngspice decks for sign-off (`benches/`), the post scripts that sign-off runs after each bench run (`measure/`), the design notes (`notes.rst`) and pytest (`tests/`, with `cases/` for its own inputs and `faults/` for planted bugs where it has any) |
| `blocks/agc_stage/` | the forward-AGC stage, also with its sizing code (`sizing.py`), its picture (`picture.py`, `layout.png`) and the studies that its notes cite (`studies/`: short calculations, and the configurations and decks of the runs made outside CI for crossings, ramp speed and input common mode) |
| `blocks/agc_couple/` | the interstage network |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | an index of the design notes, the review findings and the primitive size table with its generator |
| `tests/` | pytest of the library, with `cases/` for our own inputs and `faults/` for the planted tiler bugs |
| `build/` | everything generated, never committed; `build/NAME/` holds a block's layout and extracted netlists |

Each block's folder is a Python package named after the block, found with `blocks/` on the path (`from agc_stage.measure import gain`). Its scripts are run by path from the project's root (`python3 blocks/agc_stage/floorplan.py`), and each puts the root and `blocks/` on `sys.path` from its own location, so that the copy of the tree in which sign-off plants a fault imports its own files. No block imports another block's Python, and `agc_primitives` names no block. The Makefile includes each block's `block.mk`, which adds the block to `BLOCKS` and names its sign-off configuration, and one rule builds every block: its floorplan into `build/NAME/NAME.gds`, Magic's netlist with `signoff extract`, and that netlist folded into `build/NAME/NAME_folded.spice`. A new block is therefore a new folder and one `include` line.
