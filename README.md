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

    make          # virtual environment, every cell with its GDS, CDL, LEF and Verilog in build/,
                  # the extracted netlists and the Liberty files of both corners
    make test     # unit tests, after drawing and extracting the cells

Either command first installs gdstk, networkx, klayout and pytest from PyPI into `.venv`. KLayout,
Magic, Netgen, ngspice 45 and the kit are taken from the machine.

The project also needs `signoff`, the machine's sign-off command, which runs the kit's DRC and LVS, the
extraction, the LEF and view checks and the simulations against the models. `make` calls its
`signoff extract` for the netlists that the characteriser simulates, and `make signoff` runs the whole
sign-off on everything just built. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that every
failing item stands in `signoff/pending` with its reason, and the library is not released while that
file holds a row.

## Use

`flupa` is installed in the project's virtual environment. Enter it with `. .venv/bin/activate`, or call
`.venv/bin/flupa` instead.

    flupa cell xor2 --out build/   # one cell: build/gds, build/cdl, build/lef, build/verilog
    flupa library --out build/     # every cell and the abutment array
    flupa check build/             # signoff's drawn checks on that folder
    flupa char --corner typ,slow   # Liberty of every cell from build/extracted, in build/lib
    flupa char xor2 --corner typ   # one cell at one corner
    flupa nm xor2 --corner typ,slow    # noise margins of the restoring inverters
    flupa nm cmp42 --carry --corner slow   # the same with CI from a second counter's CO
    flupa vm --corner typ,slow         # switching points and equation (1), every cell
    flupa size                         # the sizing sweep of npx_xor2 and the library's choice
    flupa series                       # series pass devices before each restoring inverter, every schematic
    flupa latch --corner typ,slow      # the adders from every select pair high, in every input state
    flupa power fa_ll --corner typ,slow   # 64 random edges against a power analysis on the Liberty files
    flupa grid fa_ll --corner typ,slow    # the Liberty tables at the corners and middle of the grid, every edge
    flupa size --form one-stage --check   # the one-stage full adder's sum stage, swept
    flupa forms                        # both full adder forms compared
    flupa cost char                    # the characteriser's settings, accuracy against time
    flupa cost bench                   # the same for the noise-margin and forced-start benches

A wrong cell name, an output folder that cannot be written, a missing kit file, a rule table under
which the column cannot be drawn (the error names the rule) or ports that disagree with the drawn pins
and their directions stops with a one-line error and exit code 2, and leaves no view behind.
`flupa char` stops the same way on an unknown
corner, a missing or unreadable extracted netlist, or any ngspice error, and prints the core-minutes
that its ngspice runs used. It writes a corner's Liberty file only when every cell of the library has
a result for the current netlists at that corner's models, supply and temperature, and only when the
load grid covers two of the library's largest input pins plus 10 fF of channel (`doc/cells.rst`). Its run folders are `build/char/CELL/CORNER`, with the deck, every
command sent to ngspice and its log. `--search full` or `--search reduced` sets how each arc's slowest
side state is found (`doc/cells.rst`; `--search dc` tries no starting point but DC), and the command
prints the search, the edges measured, the transients and the core-minutes of each cell and corner. The
solver's settings and the length of each run are those that `flupa cost char` chose (`doc/cells.rst`,
Accuracy against time).

`flupa nm` and `flupa vm` measure the restoring inverters on the extracted netlists, print
`name = number` lines and the core-minutes used, and stop the same way on an unknown corner, a missing
or unreadable netlist, an ngspice error or a curve that gives no figure. Their run folders are
`build/study/CELL/CORNER`. With `--signoff` they run as signoff's command benches; `flupa nm` then
prints the switching points as well, so that one bench serves both rows of a cell, and writes its
core time and simulator runs to `usage.json` in signoff's folder for CI's budget table (as `flupa latch
--signoff` does). With `--carry`, for npx_cmp42 alone, CI and CI_N are driven by CO and CO_N of a
second npx_cmp42 whose X2 is high and X3, X4 and CI low, so that its CO follows its X1, as in a row of
counters. That run is the bench of the row nm_h_cmp42_carry, and its folders are
`build/study/carry/CELL/CORNER`. Each stops with the edge and the rail named when a pass node cannot be
timed from its own stage. `doc/study.rst`
describes the benches and gives the figures.

`flupa size` draws npx_xor2 at every point of the sizing grid into `build/size/POINT`, extracts each
with `signoff extract` on a configuration of its own, measures its noise margins, stage delay and
output critical charge, and writes the table `doc/study/sizing.csv`. It prints every point, a point
that failed with its reason, the core-minutes used and the chosen point, and exits with 1 when no
point qualifies. It is run by hand and not in CI.

`flupa series` counts the pass transistors in series between any port or supply and the input of each
restoring inverter on the schematics in `cells/`, or on the cells or schematic files that it is given.
It prints a `name = number` line for each inverter and the greatest count of each cell, exits with 1
when a count exceeds 2, and stops with exit code 2 on a missing or unreadable schematic or on pass
nodes that it cannot count (`doc/cells.rst`, Series pass devices).

`flupa latch` starts every restored select pair of the adders (P and P_N, and M, P1 and P2 in
npx_cmp42) high in every legal input state, with the inputs driven by the library's inverter, and
prints `latch_held`, the count of states in which an output or a select still stands on the wrong side
of VDD/2 10 ns later, with each such state. It exits with 1 when one holds, and it is the signoff bench
of the spec rows latch_fa_ll and latch_cmp42 (`doc/study.rst`, Cells of two or more stages).

`flupa power` drives a cell of two or more outputs with a fixed random sequence of 64 edges through
the library's inverters, totals every supply and compares it with a power analysis of the same
sequence on the Liberty file of the corner. It prints `bench_fj`, `analysis_fj`, `error_pct` and
`edges`, works in `build/power/CELL/CORNER`, and is the signoff bench of the spec rows power_fa_ll and
power_cmp42 (`doc/cells.rst`, Power bench).

`flupa grid` re-simulates the committed Liberty file of a corner at the four corners and the middle of
the grid, over every edge of each arc (every side state and starting point), and counts the delay and
transition entries more than 5% or 2 ps from the slowest edge. It prints `grid_misses`, the largest
score of each kind (1 at the limit) and each miss, works in `build/grid/CELL/CORNER`, exits with 1 on a
miss, and is the signoff bench of the spec rows grid_and2, grid_or2, grid_xor2 and grid_fa_ll
(`doc/cells.rst`, Characterisation). npx_cmp42 is run by hand and not in CI.

`flupa size --form one-stage` sweeps the sum stage of the one-stage full adder the same way, in
`build/forms/POINT`, writes `doc/study/forms.csv` and never changes the library's sizing. With `--check`
each point is first run through signoff's drc and lvs, and a point that fails them is recorded as
failed. `flupa size --form two-stage` sweeps the inverters of npx_fa_ll's sum and carry stages in
`build/forms/POINT` and writes `doc/study/forms_two_stage.csv`. `flupa forms` measures the one-stage
sum stage at its sweep's best point and npx_fa_ll from `build/extracted` and `build/lef`, and stops
with exit code 2 when either is missing. `doc/study.rst` (Full adder
forms) gives both.

`flupa cost char` characterises npx_fa_ll and npx_cmp42 at typ and slow once for each variant of the
characteriser's settings (the solver's tolerance, method and step limit, the length of a run before and
after its edge, the search), each in `build/cost/char/VARIANT`, and compares every table entry with the
run at the first characteriser's settings. `flupa cost bench` runs the noise-margin bench of every cell
and the forced-start bench of the adders the same way, in `build/cost/bench/VARIANT`, and compares every
V_OH, V_OL, V_IL and V_IH and every level that the forced start leaves. Both print the core-minutes, the
transients and the largest change of each variant, write `doc/study/char_cost.csv` or
`doc/study/bench_cost.csv`, and mark the fastest variant within the limits of `doc/cells.rst` and
`doc/study.rst`. A variant whose results are stored for the present netlists is not run again, and
`--variants` runs some of them. They are run by hand and not in CI.

The Verilog models take their path delays from the committed typical Liberty file. A cell that is
not in that file yet gets a model without delays and a note on the terminal.

| target | what it does |
|---|---|
| `make` | draws every cell into `build/` and the abutment array into `build/array/`, extracts them into `build/extracted/` and characterises the cells at typ and slow into `build/lib/` |
| `make cells` | the drawing alone |
| `make extract` | the drawing and the extracted netlists |
| `make char` | the same as `make` |
| `make views` | copies the rebuilt LEF and Liberty over the committed ones in `lef/` and `lib/`, then writes the Verilog from them into `verilog/` |
| `make study` | `flupa nm` and `flupa vm` on every cell, then the tables and plots of `doc/study.rst` (installs matplotlib into `.venv`) |
| `make size` | `flupa size`, then the plot of the sweep in `doc/study` (installs matplotlib into `.venv`) |
| `make series` | `flupa series` on every schematic |
| `make test` | `make series`, then the unit tests |
| `make signoff` | `signoff run signoff/npcpl.toml`, every check, with the report in `build/signoff/npcpl/` |
| `make check` | signoff's drawn checks alone, as `flupa check build` runs them, with the report in `build/signoff/drawn/` |
| `make clean` | removes the build folder |

A step runs again only when something that it reads is newer than its stamp in `build/stamps/`, so a
second `make` with nothing changed runs nothing. The drawing reads the package sources, the schematics,
the committed Liberty files (whose typical delays go into the Verilog), `pyproject.toml`,
`signoff/npcpl.toml` and the kit's rule table, layer map and technology LEF. The extraction follows the
drawing and the configuration, and the characterisation follows the extraction and `flupa/char`.
Because `make views` rewrites `lib/`, the next `make` draws, extracts and characterises again. Other
tools and kit files are no prerequisites, so run `make clean` after an update of signoff, ngspice or
the kit's models.

| variable | default | meaning |
|---|---|---|
| `BUILD` | `build` | folder of everything built, the reports of signoff included |
| `CORNERS` | `typ,slow` | corners of `make char` and `make study` |
| `JOBS` | every core | cores for `signoff extract`, `flupa char`, `flupa nm`, `flupa vm`, `flupa size` and signoff's checks |
| `ONLY` | | checks or groups for `make signoff`, as `signoff run --only` takes them |

For example, `make BUILD=/tmp/flupa JOBS=2` builds in `/tmp/flupa` on two cores, and
`make BUILD=/tmp/flupa check` judges that drawing. signoff plants each of its faults in a copy of
the project and runs `make cells` there, so `make signoff` takes only a `BUILD` inside the project
(such as `build/trial`) and stops with an error on any other.

## Cells

| cell | function | status |
|---|---|---|
| npx_and2 | Y = A & B | drawn, characterised at typ and slow; signed off in `signoff run` |
| npx_or2 | Y = A \| B | as npx_and2 |
| npx_xor2 | Y = A ^ B | as npx_and2 |
| npx_fa_ll | S = A ^ B ^ CI, CO = A & B \| CI & (A ^ B) | two-stage form, drawn from stages, characterised at typ and slow (`doc/cells.rst`, Adders) |
| npx_cmp42 | S, C and CO of a 4-2 counter, CO independent of CI | two counters of the npx_fa_ll form in one cell, as npx_fa_ll |

The Liberty files are `lib/npcpl_typ_1p20V_25C.lib` (tt, 1.20 V, 25 C) and
`lib/npcpl_slow_1p08V_125C.lib` (ss, 1.08 V, 125 C). They and the specification rows cover 25 to 125 C.
The slow corner does not bound colder operation: at ss, 1.08 V and -40 C the cells are several times
slower than the slow Liberty file and fail the noise-margin rows, so cold operation is not covered.

Everything else that the requirements name is listed in `signoff/pending`, which `.ci/run` prints.

## Layout of the repository

| path | contents |
|---|---|
| `flupa/` | rules, primitives, template, module generator, abutment array, schematic reader, series count, views, command line |
| `flupa/char/` | the characteriser: corners, ngspice session, testbench, Liberty writer and reader |
| `flupa/study/` | noise margins and switching points of the restoring inverters |
| `cells/` | schematics, one SPICE file per cell |
| `lef/`, `lib/`, `verilog/` | committed views, compared with rebuilt ones by signoff |
| `signoff/` | `npcpl.toml` and `pending` |
| `tests/` | pytest; `tests/cases` holds the project's own inputs and `tests/faults` the planted faults |
| `tools/` | generators of the documentation's picture, cell figures, study tables and plots, the C.V/I estimate of `doc/study.rst`, and CI's budget table |
| `doc/` | template, cells, studies, design review |

CI runs `.ci/run`: the Debian packages that `.ci/packages` finds missing (make, python3 and its venv
module, GNU time), a fresh virtual environment, `make test`, `make extract` (drawing and extraction),
`make char` (characterisation), then `signoff run signoff/npcpl.toml` whole, including the planted
faults, and it prints the pending list, its wall time and the core count. `JOBS=N .ci/run` holds every
step to N cores.

After signoff's verdict CI prints the budget table of `tools/budget.py`: each of the project's budgets
in core-minutes beside the user and system time that its step and the step's children took in this
run, as GNU time measured it, with the benches of signoff's spec rows taken from the usage records
that they write. The power benches of the energy tables (DR42) have a row of their own, with 2 of
the 30 core-minutes that the plan gave signoff's own checks, which took 16.55 to 20.08 in the runs of
2026-12-20. A step whose time cannot be read fails CI; a step over its budget is only marked
"over", since the time of one run varies with the machine.
