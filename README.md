# flupa

flupa is a library of NPCPL cells (normal-process complementary pass-transistor logic) for IHP SG13G2
at 1.2 V with sg13_lv devices, and the datapath slices tiled from them. Every signal is dual rail: an
nMOS pass network computes each function and its complement, and a static inverter with Wn > Wp restores
the degraded high level. The logic family follows "NPCPL: Normal Process Complementary Pass Transistor
Logic for Low Latency, High Throughput Designs" (section 3), and the column template follows the
bus-oriented datapath of "Multipliers and Datapaths" (sections 2 and 3).

The layout is generated in Python with gdstk from the project's own MOS, tap and via primitives, whose
dimensions are read at build time from the kit's rule table, layer map and technology LEF. Each cell
has a schematic written from its circuit in `cells/`, never from the layout.

## Set-up

On a fresh machine with the kit under `$PDK_ROOT`, two commands do all the set-up:

    make          # virtual environment, then every cell with its GDS, CDL, LEF and Verilog in build/
    make test     # unit tests

Either command first installs gdstk, networkx, klayout and pytest from PyPI into `.venv`. KLayout,
Magic, Netgen, ngspice 45 and the kit are taken from the machine.

The project also needs `signoff`, the machine's sign-off command, which runs the kit's DRC and LVS, the
extraction, the LEF and view checks and the simulations against the models. `make signoff` runs it on
everything just built. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending` with its reason, and the library is not released while that
file holds a row.

## Use

    flupa cell xor2 --out build/   # one cell: build/gds, build/cdl, build/lef, build/verilog
    flupa library --out build/     # every cell and the abutment array
    flupa check build/             # signoff's drawn checks on that folder

A wrong cell name, an output folder that cannot be written or a missing kit file stops with a one-line
error and a non-zero exit, and leaves no view behind.

| target | what it does |
|---|---|
| `make` | draws every cell into `build/` and the abutment array into `build/array/` |
| `make views` | copies the rebuilt LEF and Verilog over the committed ones in `lef/` and `verilog/` |
| `make test` | unit tests |
| `make signoff` | `signoff run signoff/npcpl.toml`, every check |
| `make check` | `flupa check build`, the drawn checks only |

## Cells

| cell | function | status |
|---|---|---|
| npx_and2 | Y = A & B | drawn, DRC, LVS, extraction and LEF pass in signoff; no Liberty yet |
| npx_or2 | Y = A \| B | as npx_and2 |
| npx_xor2 | Y = A ^ B | as npx_and2 |

Everything else that the requirements name is listed in `signoff/pending`, which `.ci/run` prints.

## Layout of the repository

| path | contents |
|---|---|
| `flupa/` | rules, primitives, template, module generator, abutment array, views, command line |
| `cells/` | schematics, one SPICE file per cell |
| `lef/`, `verilog/` | committed views, compared with rebuilt ones by signoff |
| `signoff/` | `npcpl.toml` and `pending` |
| `tests/` | pytest |
| `tools/` | the picture generator for the documentation |
| `doc/` | template, design review |

CI runs `.ci/run`: a fresh virtual environment, `make test`, `make`, then `signoff run
signoff/npcpl.toml` whole, and it prints the pending list, its wall time and the core count.
