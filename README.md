# imvtgen

imvtgen builds mixed-threshold standard cells for SKY130 (sky130A) on a 2.38 um row of seven
met1 pitches, and from them an 8-word by 8-bit latch-array register file with one write port and
two read ports. Every logic cell comes in up to three flavours that share one footprint rule, so
any two cells abut:

| flavour | prefix | nfet | pfet |
|---------|--------|------|------|
| fast | `imvt_f__` | sky130_fd_pr__nfet_01v8_lvt | sky130_fd_pr__pfet_01v8 |
| mixed | `imvt_m__` | chosen per cell by a sweep | chosen per cell by a sweep |
| slow | `imvt_s__` | sky130_fd_pr__nfet_01v8 | sky130_fd_pr__pfet_01v8_hvt |

The row is set once in `tech/template.tcl`: rails, tracks, select, well and threshold bands, and
the gate keep-outs. Cells are drawn by Magic Tcl builders on the primitives of `magic/imvt.tcl`,
one builder per function for every flavour and drive (`magic/cells/inv.tcl` draws each inverter).
Their circuits are xschem schematics (`xschem/`). Liberty for each flavour and corner is in `lib/`
(`imvt_f__tt.lib`, `imvt_f__ss.lib` and so on, with the cells without flavour in `imvt__tt.lib`
and `imvt__ss.lib`), and the Verilog models with specify delays from the tt Liberty are in
`verilog/`.
Design notes are in `doc/`, and the findings against the plan with the test that covers each are
in `doc/design_review.rst`.

## Cells built

| cell | function | sites | devices (fingers x W, um) | spec load (fF) |
|------|----------|-------|---------------------------|----------------|
| imvt_f__inv_1 | Y = !A | 3 | nfet_01v8_lvt 1 x 0.42, pfet_01v8 2 x 0.615 | 10 |
| imvt_m__inv_1 | Y = !A | 3 | nfet_01v8 1 x 0.46, pfet_01v8 2 x 0.575 | 10 |
| imvt_s__inv_1 | Y = !A | 4 | nfet_01v8 1 x 0.42, pfet_01v8_hvt 3 x 0.44 | 10 |
| imvt_f__nand3_1 | Y = !(A & B & C) | 5 | nfet_01v8_lvt LLL 1 x 0.42, pfet_01v8 3 x 0.58 in parallel | 10 |
| imvt_m__nand3_1 | Y = !(A & B & C) | 5 | nfet_01v8 HHH 1 x 0.455, pfet_01v8 3 x 0.49 in parallel | 10 |
| imvt_s__nand3_1 | Y = !(A & B & C) | 5 | nfet_01v8 HHH 1 x 0.46, pfet_01v8_hvt 3 x 0.48 in parallel | 10 |
| imvt__tap_1 | ptap to VGND, ntap to VPWR | 1 | none | none |
| imvt__fill_1 | none | 1 | none | none |
| imvt__fill_2 | none | 2 | none | none |

A nand3_1 stack is named from the output to the rail (L for nfet_01v8_lvt, H for nfet_01v8). Input
A sits nearest Y, B in the middle and C at VGND, and each input has one pfet from Y to VPWR. The
three nand3_1 cells take five sites (2.3 um), with 2.005 um of diffusion and diff_side_edge. A
stack that changes threshold would take 2.09 um, because lvtn.3b spaces its gates, and still fits.

The sizes come from the pre-layout sizing engine in `benches/sizing/` (`make sizes`), whose
reports are `reports/inv_1_sizing.md` and `reports/nand3_1_sizing.md`. What the specification
asks and is not built or met yet is listed in `signoff/pending`.

## Tools

The project needs the machine's EDA tools and the sky130A PDK under `$PDK_ROOT`: Magic, netgen,
KLayout (with `$PYTHON_EXE` holding its Python module), xschem, ngspice, OpenROAD and Yosys with
OpenROAD-flow-scripts under `$FLOW_HOME`, tclsh with tcltest, and `signoff`, the project's
sign-off command. `signoff run signoff/NAME.toml` judges one
configuration. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on `signoff/pending`, so nothing is released from such a run.

## Use

On a fresh machine, from the top of a clone:

    make          # the track check, netlists, layouts, LEF, the conformance and tie checks, Liberty, Verilog, the benches, the sizing engine, the tours, their pictures and the primitive sweep
    make test     # every signoff configuration in order, the central report, the sweep's device check, then the unit tests

`make test` signs off `signoff/central.toml`, then `signoff/models.toml` and then
`signoff/primitives.toml`. It stops at the first configuration whose verdict is neither SIGNOFF
PASS nor SIGNOFF OPEN, writes the central
report of that run into `build/reports/`, and closes on the unit tests' line `N passed, N failed`. CI runs `.ci/run`, which installs
what is missing, prints `signoff/pending` and calls `make test`.

Everything that `make` writes goes under `build/`. Committed LEF (`lef/`), Liberty (`lib/`),
Verilog (`verilog/`), bench decks (`benches/edges.sp`, `benches/flavours.sp`) and the sizing
reports (`reports/*_sizing.md`) must equal the rebuilt ones, Liberty figures within 1%. After
a change to a builder, a schematic, the template, the cell table, the characteriser or the sizing
engine, run `make update-views` and commit what it copies.

A change to one cell's schematic or layout extracts and characterises that cell alone. Each cell
is extracted into `build/extract/CELL/`, and its netlist in `build/extracted/` is replaced only
where it changed, so a layout drawn again the same way is not characterised again.

Before any layout or tour is built, `make tracks` checks that the li1, met1 and met2 track pitches
and offsets of `tech/template.tcl` equal the PITCH and OFFSET of the tech LEF that
`platform/imvt` reads, and that the row height is a whole number of met1 y pitches (`tclsh
scripts/tracks.tcl TECH_LEF [TEMPLATE]`).

Each cell's devices (type, W, L and fingers) are written only in its schematic, and the builders
read them from the netlist that xschem exports. When the sizing engine picks new sizes, edit the
schematics to match the devices listed in its reports, because `tests/sizing.test` holds each
schematic to them.

## Primitive sweep

Every primitive of `magic/imvt.tcl` is swept over its arguments: `imvt::fet` (type, W, L,
fingers and the side left open for a neighbour), `imvt::guardring` (kind and opening),
`imvt::via` (from, to and orientation) and `imvt::stack` (polarity, types from the output to the
rail, W, L and chains). Each point is a small cell with the primitive and its
tap, drawn by `magic/point.tcl`, with an xschem schematic on the library's symbols
(`imvt_fet.sym`, `imvt_guardring.sym`, `imvt_via.sym`). A point with an open side gets a
one-finger neighbour there, as a stack would. A guard ring or via point also holds a witness
transistor, whose body the ring ties or whose gate the via carries to the port, because lvs
matches no cell without a device.

`sweep/points.txt` lists every point, written by `sweep/generate.tcl` (`tclsh
sweep/generate.tcl sweep/points.txt`) from the domains in `sweep/sweep.tcl` with a fixed seed. The
full list is every valid combination of the domains. The covering array (list `ci`) holds every
pair of values that a valid combination holds, in 114 drawn points. Points one grid step past a
floor, and values outside a domain, are in both lists, and each must be refused with an error that
names its parameter and, at a floor, its rule.

| command | what it runs |
|---------|--------------|
| `make sweep` | draws the covering array into `build/sweep/ci` and exports its schematics (part of `make`) |
| `signoff run signoff/primitives.toml` | drc, lvs and the current bench on the covering array (part of `make test`) |
| `make sweep-check` | the project's device check: type, W, L, nets and finger count of every device that `signoff extract` writes (part of `make test`) |
| `make sweep-full` | every point of the full list, outside CI, then `reports/primitive_sweep_full.tsv` and `reports/primitive_sweep.md` |

The current bench holds each fet and stack point's drain current, at the on bias and every
corner, to that of its devices written from the arguments, within 0.1%. lvs merges parallel
fingers and takes a special_nfet_01v8 drawn as nfet_01v8, so the device check holds the finger
count and the type, and for a stack point it follows each chain from the output to the rail and
reads the type and gate of every position and the number of chains.

`make sweep-full` names its run by the commit, so it is run on a tree without changes, and its
report is committed after it. `reports/primitive_sweep.md` gives the points of both lists and the
results of the last full run.

### Stacks

`imvt::stack polarity types w l chains` draws a series chain with one device type per position,
from the output to the rail (LLH for an nfet stack is nfet_01v8_lvt, nfet_01v8_lvt, nfet_01v8),
`chains` times side by side. It is a row primitive, so its origin is the left end of its
diffusion on the row's bottom edge and its gates take the template's heights. Each gate gets a
poly contact on the contact track (y 1.19 um), 0.48 um from the next, and lvtn.3b (hvtp.4) apart
where the threshold changes. Each run of same-type gates gets its own LVTN or HVTP piece, so a
mixed stack reads back with the drawn types. Odd chains mirror even ones, so that neighbouring
chains share a contact and the gates beside it share a pad. In a schematic every stack device is
one nf=1 instance per chain, and `imvt::netlist::stack` groups an exported netlist into chains
from the output to the rail. A gate whose column carries another net in the other region takes
its pad from `imvt::jog_pad`, jogged along the row to a place opposite a source or drain contact.

The sweep's list also holds a demonstration cell, `demo_nand3_llh`: a three-input NAND with an
LLH pull-down and three pfet_01v8 in parallel (`imvt::parallel`), drawn by `magic/demo.tcl` from
its exported netlist. It is no library cell, and `signoff/primitives.toml` judges it as a row cell
between taps of `imvt__tap_1`. `reports/primitive_sweep.md` gives its width and what set it.

## Sizing

`make sizes` runs the sizing engine (`benches/sizing/`), which picks each flavour's devices
before layout and writes `reports/CELL_sizing.md` for every cell that `benches/sizing/cells.tcl`
describes. A description gives the range of chains or fingers on each side and the builder's
site count. The device groups, their inputs and the order of each stack come from the fast
flavour's exported netlist, and the arcs, side states and input vectors from the cell table, so a
new cell is a line or two.

The fast flavour keeps its pull-down at one chain of its widest finger and searches the pull-up
for the centred band, the one whose larger band-to-limit ratio over tt and ss is least. Its pin
capacitance, measured as the characteriser measures it (charge over swing), is the target of
every other assignment, which must hold each pin within 5% (`gate_width_tolerance`) at both
corners. Each round gives every assignment at most four candidates, placed by interpolation
towards the zero of the centring, and all candidates of a round share one ngspice run per
corner. The mixed flavour is the assignment with the least mean leakage whose worst arc is at
most 1.2 times the fast cell's and whose leakage is at most 0.99 times, at both corners. For
nand3_1 the engine sizes the fast and slow flavours and the six mixed assignments of "Design of
Mixed Gates for Leakage Reduction", sections 4.2 and 4.3 (pfet_01v8 or pfet_01v8_hvt in parallel
over an LLL, LLH, LHH or HHH stack). `tests/sizing_cross.test` simulates each pick again from the
schematic's own netlist.

## Characterisation

The characteriser (`char/`) simulates the netlist that `signoff extract` writes for each cell
(`build/extracted/CELL.spice`) with the kit's combined models, in one ngspice run per cell and
corner. The corners are those of the specification, tt (1.80 V, 25 C) and ss (1.60 V, 100 C). The
ss Liberty holds at 100 C only. At 1.60 V these cells are slower at lower temperature, the slow
flavour already at 25 C, so a block that runs cooler needs a cold slow corner, which is not
characterised. The spec point is written once, in the cell table (`char/cells.tcl`): a straight
input ramp of 0.1 ns between the 20 and 80% thresholds, delays at 50%, and each cell's spec load
(10 fF, and 20 fF for rdbuf_2). The table of built cells gives each cell's own load. The
characteriser, the benches, the sizing engine and the central report read it there. A delay is that
of the slowest side state that the arc allows. Pin capacitance is the charge over the swing at the
cell's spec point, and leakage is given per input state. The internal energy of an edge is what the
supply delivers over its window less leakage and, on a rising output, less the charge that the load
took from the supply, C (V_end - V_start) VDD, which is the load's C V^2 where the output swings
from rail to rail. A cell is added to the characteriser by a line in the cell table,
`char/cells.tcl`, which holds each function in the form that Liberty, Verilog and Tcl all read (pin
names, 0, 1, `!`, `&`, `|`, `^` and parentheses, with `^` and `&` never in one pair of parentheses,
because Liberty binds `^` first).

The deck holds one instance of the cell per output load, each with its own load and its own
ammeters on the supply and the inputs, all driven by the same ideal sources. One transient per
input slew then gives every load of that slew, and both edges of the arc. Each edge lasts the
heaviest load's settling time. Where an output ends an edge more than 2% of the supply short of
its rail, the deck runs again with every window twice as long, and the third run that misses
stops the characterisation. An output within 2% still lacks part of its swing, and since the
energy subtracts only the swing that the load made within the window, that part is counted in
neither. What the cell's own nodes still lack is not added. ngspice runs with `bypass=0`, its
default, because skipping the evaluation of devices whose terminals barely moved biases the small
supply charge of a falling output, and with a largest step of 2 ps plus 0.5% of the input ramp.
`tests/energy.test` simulates one entry again, imvt_s__nand3_1 A to Y at the fastest slew and
heaviest load at tt, with 16 ns windows, and holds the committed Liberty to it within 5%.

Each logic cell has its own grid of input slews and output loads, committed in `char/grids.tcl`
and named in its Liberty by its own templates (`delay_CELL`, `energy_CELL`). `make grids` chooses
the grids outside CI. It starts from the grid of the cell table and simulates, at every corner, the
midpoint between each pair of neighbouring slews at every load, between each pair of neighbouring
loads at every slew, and at the centre of each cell of the grid. Where the table's bilinear value
misses a midpoint's delay or slew by more than 2% and by more than 1 ps, the midpoint becomes an
index value, and the rounds stop when every midpoint holds. A grid that grows past its budget of
points (`GRID_BUDGET`, 196) fails. `make grids` names its run by the commit, so it is run on a tree
without changes, and `reports/grids.md` gives each cell's indices and the worst midpoint of every
table. `tests/grids.test` holds the report to `char/grids.tcl`.

The last slew index is each pin's max_transition. An output's max_capacitance is its last load
index, or less where an output transition at that load would pass max_transition, and the
Liberty writer reads its own library back to check both. The Verilog delays are read from the tt
Liberty at the spec point, which must be a point of the cell's own grid.

`signoff/models.toml` re-simulates each characterised logic cell's Liberty at tt and ss against
its extracted netlist: its logic, the Liberty's agreement with the other views, and every table
at a grid point and at one point between grid points, within 5% or 2 ps. Its reference check has
nothing to compare, because the kit ships no cell of these names.

The edges and flavours benches (`benches/`) measure the specification's figures at the spec
point, and signoff runs them at both corners. `benches/generate.tcl` writes both decks from the
cell table: one instance for every arc and side state (`char::arcs`) and, in the flavours deck,
one leakage instance for every input vector (`char::vectors`), each wired in its netlist's port
order (`make benches`).

After a signoff run, `make report` writes `reports/central.md` from the run's folder
(`build/signoff/central`). It stops and names the files when any file that the run read (the
inputs of its `report.json`) has changed or gone since, so the figures are those of the tree that
the report names. The report begins with the script, the run and its verdict, and says which of
the run's inputs git holds as committed.

## Tour blocks

Each library configuration has a tour block that places and routes every cell of its list, and
signoff's routed check judges its GDS in DRC and LVS. `block/tour.tcl` writes the tour's netlist
from the configuration (`build/tour/central_tour.v`). Cells with inputs form one chain from port
`tour_in` to port `tour_out`, further inputs and outputs get ports of their own, and cells without
signal pins are placed unconnected. `make tours` runs the ORFS flow on it from scratch into
`build/flow/central_tour/`.

The flow runs on the project's platform, `platform/imvt/`. It reads the library's LEF, Liberty
(tt) and GDS from `build/`, and the tech LEF, RC, layer map and metal fill rules of
`$FLOW_HOME/platforms/sky130hd` where they lie. Its tracks on li1, met1 and met2 come from the
template, and its power grid joins the met1 rails with met4 straps that carry the block's supply
pins. Taps are placed at the template's `tap_distance`, LU.2 less half the tap and one site
(14.31 um), and `make taps` holds every site of each routed tour within LU.2 of a tap that shares
its well (`scripts/tap_distance.tcl`). A tour keeps its netlist as written, so every instance
is dont_touch, ports are not buffered, and the resizer and CTS steps are left out (the hooks in
`block/hooks/`).

`make pictures` draws each routed tour with KLayout into `build/pictures/` (`central_tour.png`),
in the layer colours of the sky130hd platform (`sky130hd.lyp` of the platform), and refuses a
layout without placed cells or wires of its own. Any image viewer shows the picture, and the
routed GDS (`build/flow/central_tour/results/imvt/central_tour/base/6_final.gds`) opens in
KLayout with the same layer file.

## CI timing

Wall time of each stage from an empty `build/`, made by `scripts/time_stages.sh` (two cores under
`taskset -c 0,1`, and all cores of the machine). The figures below come from its run at commit
33ac7ad on an 8-core machine with no other run beside it. CI must end within 60 minutes.
`.ci/run` calls `make test` without `-j`, so CI builds one target at a time, and its clean-clone
run at 27267f3 took 21 min 37 s.

| stage | 2 cores (s) | 8 cores (s) |
|---|---|---|
| track check | 0.1 | 0.1 |
| netlists | 0.7 | 0.3 |
| layouts and LEF | 2.8 | 0.9 |
| conformance test | 1.5 | 1.4 |
| tie check | 0.4 | 0.4 |
| signoff extract | 7.7 | 2.3 |
| characterisation, Liberty and Verilog | 475.1 | 141.6 |
| bench decks | 0.2 | 0.1 |
| sizing engine | 61.2 | 47.8 |
| tour place and route | 34.9 | 33.2 |
| tap distance of the tour | 0.1 | 0.1 |
| picture of the tour | 0.6 | 0.7 |
| primitive sweep, covering array | 4.7 | 1.9 |
| signoff runs, central, models and primitives | 266.9 | 125.6 |
| central report | 0.7 | 0.6 |
| device check of the sweep | 32.6 | 9.3 |
| unit tests | 258.9 | 222.0 |
| total | 1149.1 | 588.4 |

`make test` runs all of these stages. The signoff stage includes the six planted faults of
`signoff/central.toml` and the three of `signoff/primitives.toml`. Each rebuilds the layouts in a
copy of the project, and `tap_tie_routed` also characterises the tap cell at tt, the only cell
whose extracted netlist the fault changes, and flows the tour again. The unit tests include `make
sweep-full` on the covering array, `make grids` on one cell up to its budget, and an OpenROAD
tapcell run on an empty block. `make sweep-full` on the full list is not part of CI. Its run at
commit df4ec47 (`make sweep-full`, 767 points and the demonstration cell) took 11 min 37 s on 8
cores. `make grids` is not part of CI either. The run behind the grids of commit 75b9913 refined the
three nand3_1 cells side by side in about 45 minutes on 8 cores, most of it at ss, and the
inverters in under 3 minutes.

### Characterisation of the whole library

The grids that hold every midpoint to 2% have 143 to 156 points for the inverters, against 25
before, so characterisation is projected from the cost of one arc and side state at one corner.
These costs were measured with single ngspice runs side by side on an 8-core machine at 649b220,
with the inverters' committed grid for every cell:

| run | seconds |
|---|---|
| loading the models | 10.5 |
| imvt_f__inv_1, one arc at tt | 17.6 |
| imvt_s__inv_1, one arc at ss | 22.4 |
| demo_nand3_llh (extracted, three 0.42 um nfet_01v8_lvt in series), one arc state at tt | 39.2 |
| the same at ss, with the second run that its 80 fF fall needs | 107 |

On two cores the characterisation stage of the six inverter, tap and fill cells took 106.4 s (at
816e688), 0.87 core-seconds for each second of these runs. Scaled so, with three arc states per
flavour for nand3_1, rdbuf_2 and latch_p_1, six for mux2i_1, twelve for a22oi_1 and one for inv_1
and buf_2, the library at tt and ss takes the following minutes on two cores. The low figure
assumes that stacked cells settle in the first window at ss, and the high figure that they need
the second run as the demonstration cell does. The three nand3_1 cells, on their own grids of
110 to 132 points, added 543.6 s to the stage (650.0 s at 71ffba3), against 377 s low and 600 s
high, so the figures below lie about three quarters of the way from low to high.

| configuration | arc states per corner | characterisation (min, 2 cores) | share of the plan's budget (min) |
|---|---|---|---|
| central | 21 | 10.8 measured for nine cells, about 20 with rdbuf_2 | 20, with build, tour and signoff |
| sequential | 9, without setup and hold | 6 to 10 | 6 |
| extra | 38 | 25 to 40 | 8 |

So characterisation on 2% grids does not fit the budget once the other cells arrive, and the
pending row `imvtgen:ci:characterisation_budget` holds this. Simulating every side state only at
the grid's corners, and the slowest one over the whole grid, would bring extra to about 12
minutes. Loading the models once per corner and worker saves 10.5 s per cell and corner. A
midpoint limit nearer signoff's 5% gives smaller grids (see the pending row).
