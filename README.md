# bladesizer

bladesizer sizes, netlists and draws the sub-microampere analog blocks of a fully analog voice-activity chain on the IHP SG13G2 open PDK at 1.2 V. The chain follows "A 760 nW, 180 nm CMOS Fully-Analog Voice Activity Detection System for Domestic Environment", and the first block is its programmable-gain amplifier (PGA). For each block the tool derives device sizes from the design file, writes the netlists from templates and draws the layout with KLayout's Python module. The `signoff` command then judges the result at every corner of the block's specification table.

## Getting started

On a fresh machine two commands do the whole set-up:

| command | what it does |
| --- | --- |
| `make` | creates the Python environment in `.venv`, writes the PGA netlists, draws its layout, runs `bladesizer check` on it and runs `signoff run signoff/pga.toml` |
| `make test` | creates the environment if needed and runs the unit tests with pytest |

The single steps are `make venv`, `make netlist`, `make gds`, `make check`, `make signoff` and `make clean`, which removes `build/`. The blocks that `make netlist`, `make gds` and `make check` handle are listed in the `BLOCKS` variable of the Makefile. The command line is also available directly:

```
.venv/bin/python -m bladesizer netlist pga_ota
.venv/bin/python -m bladesizer draw pga_ota
.venv/bin/python -m bladesizer check pga_ota
```

`bladesizer check` runs the project's own checks of a cell, which `signoff` does not make. The symmetry check maps the netlist onto itself under the net pairs of the two halves that `[CELL.checks]` in design.toml names, and fails on any device without a mirror partner of the same model and sizes. The centroid check takes the units of each common-centroid group from the layout generator's placement and fails when two members' centroids lie further apart than `centroid_um`. The command exits non-zero on a miss and on any input it cannot read.

## Requirements

Python 3.11 or newer with `venv` is needed, and pip installs numpy, scipy, jinja2, klayout and pytest. The following tools must be on the PATH:

| tool | used for |
| --- | --- |
| ngspice | simulation of the testbenches and of the sizing checks |
| KLayout | the kit's DRC deck |
| Magic | layout extraction |
| Netgen | LVS |
| signoff | the sign-off run over every check and corner |
| patch | applying the planted-fault patches in the unit tests |

The PDK is expected under `$PDK_ROOT` (default `/opt/pdk`) in the folder `ihp-sg13g2`. bladesizer runs ngspice with `PDK=ihp-sg13g2` and `PDK_ROOT` set, because the kit's `.spiceinit` finds the compiled device models through both variables.

## Sign-off

`signoff run signoff/pga.toml` is started from the repository root and ends with a verdict line. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item is listed on `signoff/pending`, and such a run is not signed off.

The files `signoff/*.limits.toml` are exact copies of the locked specification tables and are never edited. They are refreshed from the shared lock with

```
rsync -rl --exclude pending ../shared/lock/ .
```

CI runs `.ci/run`, which installs what is missing, runs the unit tests, regenerates every netlist and layout, fails when a committed netlist under `blocks/` differs from the regenerated one or a cell fails `bladesizer check`, and runs the sign-off.

## Repository layout

| path | contents |
| --- | --- |
| `bladesizer/` | the tool: kit facts, ngspice runner, sizing, netlist writer and reader, layout generator, own checks |
| `blocks/BLOCK/` | `design.toml` and the generated netlists, which are committed |
| `benches/BLOCK/` | ngspice testbench decks |
| `signoff/` | sign-off configuration, locked limits files and the pending list |
| `tests/` | unit tests, with the planted-fault patches under `tests/faults/` |
| `doc/` | design notes |
