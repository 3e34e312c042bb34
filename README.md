# bladesizer

bladesizer sizes, netlists and draws the sub-microampere analog blocks of a fully analog voice-activity chain on the IHP SG13G2 open PDK at 1.2 V. The chain follows "A 760 nW, 180 nm CMOS Fully-Analog Voice Activity Detection System for Domestic Environment", and the first block is its programmable-gain amplifier (PGA). For each block the tool tabulates the kit's transistors at every corner of the block's specification table, sizes the block from that table and its design file, writes the netlists from templates and draws the layout with KLayout's Python module. The `signoff` command then judges the result at every corner.

## Getting started

On a fresh machine two commands do the whole set-up:

| command | what it does |
| --- | --- |
| `make` | creates the Python environment in `.venv`, builds the device tables, sizes the PGA's OTA and feedback network, writes the PGA's netlists, draws its cells, builds its hand-over views into `build/views`, runs `bladesizer check` and `bladesizer characterise` on them and runs `signoff run signoff/pga.toml` |
| `make test` | creates the environment if needed and runs the unit tests with pytest |

The single steps are `make venv`, `make gmid`, `make size`, `make netlist`, `make gds`, `make views`, `make check`, `make characterise`, `make signoff` and `make clean`, which removes `build/`. The cells that `make netlist` and `make gds` handle are listed in the `BLOCKS` variable of the Makefile, and those with own checks in `CHECKED`. The command line is also available directly:

```
.venv/bin/python -m bladesizer gmid
.venv/bin/python -m bladesizer size pga
.venv/bin/python -m bladesizer netlist pga_ota
.venv/bin/python -m bladesizer draw pga_ota
.venv/bin/python -m bladesizer draw pga
.venv/bin/python -m bladesizer check pga_ota
.venv/bin/python -m bladesizer characterise pga_ota
.venv/bin/python -m bladesizer characterise pga_swres
.venv/bin/python -m bladesizer views pga
.venv/bin/python -m bladesizer datasheet pga --run "CI's run of commit 1a2b3c4"
.venv/bin/python -m bladesizer extract pga --compare build/signoff/pga/report.json
```

`bladesizer views pga` writes the PGA's hand-over views into `blocks/pga` (or `--out FOLDER`): the xschem symbol `pga.sym` in the netlist's port order, the LEF abstract `pga.lef` from `build/gds/pga.gds` with each port's landing as its pin and the other metal under OBS, and the Verilog-A model `pga.va`, which it compiles with OpenVAF into `build/views/pga.osdi`. All three are made in a scratch folder first, so a view that cannot be made (no GDS, a failed compile) stops the command and leaves the committed views as they were. `make views` writes them into `build/views`, and signoff's rebuilt check holds the committed ones to those. `bladesizer datasheet pga` writes `doc/pga_datasheet.rst` with the ports, the specification table with the worst figure at each corner, and two plots, from the folder of a signoff run (`--report`, default `build/signoff/pga`); `--run` names that run in the text. `bladesizer extract pga` estimates the wiring capacitance of `build/gds/pga.gds` net by net from the kit's area and perimeter capacitances to substrate, without coupling, and with `--compare` prints signoff's extracted total beside it.

`bladesizer gmid` tabulates the kit's lv transistors at every corner of `signoff/pga.limits.toml` and every crossing of `signoff/crossings.toml`, the project's list of the points of the specification's supply and temperature ranges that its corners leave out. A table depends on the process and the temperature alone, so corners and crossings that share both share one table, `build/gmid/PROCESS_TEMPC_DEVICE.npz` (`ff_m40C_sg13_lv_pmos.npz`, say). The command runs one ngspice job for each table, in parallel over the cores, and then compares every table with direct ngspice operating points halfway between its VDS nodes. It fails when a drain current, transconductance, output conductance, noise density or gate or drain capacitance there lies more than 10 % from ngspice. `bladesizer size pga` sizes the OTA from the specification table, the crossings, the `[pga_ota.sizing]` tables of `blocks/pga/design.toml` and the device tables, and writes `blocks/pga/sizing.json`. It then sizes the feedback network from the `[pga_network]` tables: R_I for the upper corner, the switched strings for the lower corner with the charge that each string dumps at a closure fitted from the swres bench, and the select gates from their resistance and leakage. It writes `blocks/pga/network.json`. Both files are generated and committed, and the netlists and layouts take their sizes from them. An infeasible specification ends the command with the rows that cannot be met, and nothing is written then. `make bench-sizing` compares the solver's count of model evaluations with a plain grid sweep over the same variables (`make bench-sizing BENCH_ARGS="--bound N"` sets the grid's bound on corner evaluations).

`bladesizer draw pga` draws the whole PGA from the cells of the OTA and the feedback network and wires it with the project's Manhattan router (`bladesizer/layout/router.py`), which takes about three minutes. The router works on a track grid in Metal1 to Metal4 taken from the kit's width, spacing and via rules, searches with A* weighing length, vias and turns, routes the two halves' nets as mirror images, and stops with an error that names a net it cannot route.

`bladesizer check` runs the project's own checks of a cell, which `signoff` does not make. The symmetry check maps the netlist onto itself under the net pairs of the two halves that `[CELL.checks]` in design.toml names, and fails on any device without a mirror partner of the same model and sizes. The centroid check takes the units of each common-centroid group from the layout generator's placement and fails when two members' centroids lie further apart than `centroid_um`. The dummy check reads the same placement and fails when a row of a slot plan that `dummy_rows` names lacks a dummy at either end, or when a dummy differs from the row's matched devices in type, channel length or finger width, as read from the drawn gate poly over activ, or has a terminal on any net but vss (NMOS) or vdd (PMOS) in the generator's plan. The guard-ring check writes the same drawing to `build/check/CELL.gds`, finds every transistor whose gate is on a net of a group that `guard_rings` names, and fails when a device of the group does not lie inside a hole of a closed tap ring of the group's kind (ptap or ntap) whose net is the named one, found by connectivity from the cell's labels. For `pga` it runs the guard-ring check on the OTA inside `build/gds/pga.gds`, which `bladesizer draw pga` writes. For `pga_caparray` the command runs the symmetry check on the array's netlist and a centroid check that reads the array's GDS, finds the net of every unit's top plate by connectivity and fails when the centroids of a group of elements lie further apart than `centroid_um`. The command exits non-zero on a miss and on any input it cannot read.

`bladesizer characterise pga_ota` (also `make characterise`) simulates the schematic netlist at every corner of `signoff/pga.limits.toml` and every crossing of `signoff/crossings.toml`, prints each figure and branch current beside the prediction in `blocks/pga/sizing.json` and exits non-zero when a figure or branch current lies outside its tolerance in `[pga_ota.characterise]` of `blocks/pga/design.toml`, a loop is unstable at any code, or a simulation fails. The output common mode is compared at each of the five gain codes and the phase margin over the codes at its least code; the report names the worst code. `bladesizer characterise pga_swres` runs the swres bench on the switched string at the same points and fails when its effective resistance lies more than 5 % from the prediction in `blocks/pga/network.json`; `--crossings signoff/crossings_passives.toml` runs it at the four crossings of the specification's ranges with the passives' own corners instead.

## Requirements

Python 3.11 or newer with `venv` is needed, and pip installs numpy, scipy, jinja2, klayout, matplotlib and pytest. The following tools must be on the PATH:

| tool | used for |
| --- | --- |
| ngspice | simulation of the testbenches and of the sizing checks |
| KLayout | the kit's DRC deck |
| Magic | layout extraction |
| Netgen | LVS |
| xschem | netlisting a schematic that places the symbol, in the unit tests |
| OpenVAF | compiling the Verilog-A model |
| signoff | the sign-off run over every check and corner |
| patch | applying the planted-fault patches in the unit tests |

The PDK is expected under `$PDK_ROOT` (default `/opt/pdk`) in the folder `ihp-sg13g2`. bladesizer runs ngspice with `PDK=ihp-sg13g2` and `PDK_ROOT` set, because the kit's `.spiceinit` finds the compiled device models through both variables.

## Sign-off

`signoff run signoff/pga.toml` is started from the repository root and ends with a verdict line. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item is listed on `signoff/pending`, and such a run is not signed off.

The files `signoff/*.limits.toml` are exact copies of the locked specification tables and are never edited. They are refreshed from the shared lock with

```
rsync -rl --exclude pending ../shared/lock/ .
```

CI runs `.ci/run`, which installs what is missing, runs the unit tests beside the build, builds the device tables, sizes the OTA and regenerates every netlist and layout. It fails when the committed sizing or a committed netlist under `blocks/` differs from the regenerated one, or when a cell fails `bladesizer check` or `bladesizer characterise`, and then runs the sign-off.

CI's measured time, a block each (`/usr/bin/time -v .ci/run` on a fresh clone of commit 4ca67f3, on a machine with 8 cores):

| block | wall (min) | CPU (min) | of which signoff spec and faults (wall, min) |
| --- | --- | --- | --- |
| pga | 73.7 | 399.7 | 38.2 and 23.0 |

The set-up, unit tests, device tables, sizing, drawing and characterisation took about 13 minutes of the wall time. The PGA's clocked transients at three corners (gains, tran, startup, thd and cmstep, and the halved_cf and no_powerup_hold faults) take most of the rest, at about 0.6 CPU-minutes a simulated millisecond. CI therefore does not end within 60 minutes on this machine, and on a machine with 2 cores it would take at least 200 minutes. That requirement is not met yet.

## Repository layout

| path | contents |
| --- | --- |
| `bladesizer/` | the tool: kit facts, ngspice runner, device tables, sizing solver, netlist writer and reader, layout generator, own checks, characterisation |
| `blocks/BLOCK/` | `design.toml` and the generated `sizing.json`, `network.json` and netlists, which are committed |
| `benches/BLOCK/` | ngspice testbench decks |
| `signoff/` | sign-off configuration, locked limits files, the project's crossings and the pending list |
| `tests/` | unit tests, with their inputs under `tests/cases/` (among them small device tables) and the planted-fault patches under `tests/faults/` |
| `doc/` | the reference manual: a page for each block and the design review |
