Design review
=============

The library's cells sit on a 2.38 um row of seven met1 pitches, with fixed heights for the nfet
top (0.79 um) and the pfet bottom (1.53 um), LVTN and HVTP bands that stop short of the row edges,
and full-width select bands, so that cells of every flavour abut in any order and flip. Each cell
is an xschem schematic and a Magic Tcl builder, and signoff holds one to the other.

The first table keeps the findings of the design review of the architecture, numbered as there.
The second keeps the findings made here while the first cells were drawn, sized and signed off.
Each row gives the case that fails, its severity, the fix taken (or the reason for none) and the
test or run that covers it. A row whose cover is a later step names that step, and until then
the item stands in ``signoff/pending``, which CI prints.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - CI had to rebuild, characterise and sign off every cell within 60 minutes, while an early
       plan committed Liberty, skipped characterisation in CI and allowed 120 minutes.
     - high
     - CI rebuilds every view and signs off each configuration in order. Committed LEF is held to
       the build by ``[[rebuilt]]``, and so are Liberty and Verilog, which CI characterises from
       the netlists of ``signoff extract`` in one ngspice process per cell and corner. Each stage
       is timed on two cores and on all cores.
     - The timing table in ``README.md`` (``scripts/time_stages.sh``), kept current with each step.
   * - 2
     - CI must run the central cells with their routed block first, then the sequential cells,
       then the rest, and stop at the first failure. One library configuration could not do that.
     - high
     - Three library configurations (``central``, ``sequential``, ``extra``), each with its own
       routed tour block, run in that order by ``make test``, which stops at the first verdict
       other than SIGNOFF PASS or SIGNOFF OPEN.
     - ``.ci/run``. The central tour is placed and routed by ``make tours`` and judged by the
       routed check of ``signoff/central.toml``. The ``sequential`` and ``extra`` configurations
       with their tours are pending (steps 6 and 7).
   * - 3
     - Diffusion 0.135 um from the row edge puts gate poly 0.005 um from it, so mirrored rows
       break poly.2 and lvtn.3a.
     - high
     - Gates keep ``gate_row_edge`` (poly.8 plus half of poly.2, 0.235 um) from a row edge in
       ``tech/template.tcl``.
     - Abutment in ``signoff/central.toml`` (mirrored rows), and the gate checks of
       ``scripts/conformance.py`` (``tests/conformance.test``).
   * - 4
     - Two fast inverters in mirrored rows, offset by one cell, had LVTN bands that met at one
       corner on the shared VGND edge (lvtn.1a, lvtn.2). A slow cell's HVTP met a fast pfet
       across the VPWR edge (hvtp.4).
     - high
     - LVTN and HVTP bands stop ``band_inset`` (half of lvtn.2) short of the row edges, and gates
       under them keep ``implant_gate_row_edge`` (0.37 um) from the row edge.
     - Abutment of every pair and flip in ``signoff/central.toml``; band and gate checks of the
       conformance test, with cases just past each limit in ``tests/cases/conformance_cases.py``.
   * - 5
     - NSDM grown from diffusion stopped 0.11 um from the row edge, so mirrored rows left a
       0.22 um gap against nsdm.1 (PSDM likewise at VPWR).
     - high
     - Full-width NSDM and PSDM bands, 0.19 um past the row edges, drawn as mask hints. The tap
       cell's select pieces lie nsdm.1 away from the logic cells' select split, so they never meet
       a band at a corner.
     - Abutment with ``imvt__tap_1`` in every flip, and the select checks of the conformance test.
   * - 6
     - A placed block leaves one- and two-site gaps whose nwell pieces are closer than nwell.2a.
     - high
     - ``imvt__fill_1`` and ``imvt__fill_2`` carry the nwell and select bands, and are built in the
       first step. Tour blocks are flowed with DONT_BUFFER_PORTS=1 and dont_touch instances.
     - The routed check of ``signoff/central.toml`` on ``block/central_tour``, whose filler step
       places both fill cells in the gaps between the tour's cells and taps.
   * - 7
     - The register file's configuration is a block, which has no benches, so nothing simulated
       read skew or clock-to-Q at transistor level.
     - high
     - ``signoff/regfile_spice.toml`` (kind analog) holds the routed register file as one cell
       with a schematic written from the final netlist, and OpenSTA on its SPEF is the second
       simulation for one path.
     - The regfile bench rows (step 8, pending).
   * - 8
     - A Liberty file made only for the block at a fast corner would never be simulated again by
       signoff's arcs.
     - medium
     - ff (1.95 V, -40 C) joins the corners of the library configurations with the register
       file's sign-off.
     - Pending as ``imvtgen:corner:ff`` until step 8.
   * - 9
     - A nand3 balanced at tt leaves about 30% at ss, so one 10% band at both corners cannot hold.
     - high
     - The locked band is 10% at tt and 25% at ss. Sizing is centred between the corners by the
       pre-layout sweep (``benches/sizing``, ``reports/inv_1_sizing.md``).
     - The edge bench rows of ``signoff/central.toml`` (bench pending until step 2).
   * - 10
     - With every parallel pull-up pfet_01v8_hvt, the mixed nand3 is 1.23 to 1.26 times the fast
       one, past the 1.2 limit.
     - high
     - Each mixed cell is chosen by a sweep over the threshold assignments the rules allow and
       their sizings: least mean leakage whose worst arc is within 1.2 times the fast cell's. A
       cell that cannot meet that stays a listed miss.
     - The inv_1 choice in ``reports/inv_1_sizing.md`` now, and the flavour bench rows (step 2).
   * - 11
     - Signoff lays at most 500 junctions in a normal run, and one configuration of 22 row cells
       gives 990.
     - medium
     - Each configuration stays under 15 row cells (``central`` has six now). Pairs across
       configurations are covered by the conformance test of each cell's edges, and by a
       ``--release`` run of ``signoff/library.toml``.
     - ``tests/conformance.test`` and ``make conformance`` in CI; ``signoff/library.toml`` is pending.
   * - 12
     - An implant pulled back on one edge breaks no rule in a lone cell, and Magic's full rules
       see LVTN and HVTP only through device spacings.
     - medium
     - ``tests/faults/implant_pullback.patch`` pulls the LVTN band of ``imvt_f__inv_1`` back
       0.1 um. The fault ``implant_pullback`` must fail abutment (KLayout's lvtn.2 catches it),
       and ``implant_pullback_conformance`` must fail the conformance test. The Magic side is the
       row ``imvtgen:tool:magic_implant_bands``.
     - The faults check of ``signoff/central.toml``.
   * - 13
     - An nfet under 0.42 um extracts as special_nfet_01v8, whose models cover L 0.15 to 0.18 um
       only, and nfet_01v8_lvt has no model below 0.42 um.
     - low
     - ``imvt::fet`` draws nfet_01v8 of W 0.36 to 0.42 um as scnfet (special_nfet_01v8), refuses L
       above 0.175 um there (D13), and refuses nfet_01v8_lvt below 0.42 um.
     - ``tests/fet.test``, and the primitive sweep of ``signoff/primitives.toml``, whose points
       draw special_nfet_01v8 at W 0.36 um and refuse W 0.355 um and L 0.18 um.
   * - 14
     - Specify blocks written apart from Liberty would not come from it.
     - medium
     - ``verilog/*.v`` delays are generated from the tt Liberty by the characteriser and held by
       ``[[rebuilt]]``.
     - ``[[rebuilt]]`` in ``signoff/central.toml``, signoff's logic check of the function models
       and its liberty check, which holds each specify delay within its tables' range (finding 37).
   * - 15
     - The 0.74 um n-p gate gap had no fixed height. A slow cell (nfet to 0.655 um, HVTP from
       1.215 um) beside a fast cell (LVTN to 0.97 um) met the template each, yet their bands were
       0.245 um apart at the shared edge, and only the release configuration held such a pair.
     - high
     - The template fixes ``nfet_top`` (0.79 um, the room of nfet_01v8_lvt at its floor width under
       LVTN) and ``pfet_bottom`` (``nfet_top`` plus lvtn.9) for every flavour, so the LVTN band
       ends at 0.97 um and the HVTP band starts at 1.35 um in every cell.
     - The conformance test checks every nfet gate top, every pfet gate bottom and the exact band
       edges; the case ``lvtn9_slow`` of ``tests/cases/conformance_cases.py`` fails it. The fault
       ``band_heights_conformance`` plants the case in ``imvt_s__inv_1``, where signoff's drc and
       abutment pass (``imvtgen:tool:lvtn9_layer``) and the conformance test fails.
   * - 16
     - ``imvt::input_contact`` places every input on the one contact track of the n-p gap and runs
       its li1 back to the first li1 track, so a second input would short the first. Pads one
       site (0.46 um) apart leave 0.19 um of poly, under poly.2.
     - high
     - ``imvt::stack`` gives every gate a pad on the contact track, its own li1 piece, and 0.48 um
       (the template's ``pad_pitch``) to the next contacted gate. ``imvt::check_pads`` refuses a
       pad closer than poly.2 to poly of another net, and ``imvt::pin_pieces`` grows each input's
       piece to the nearest li1 track crossing that keeps li.3 from its neighbours.
     - ``tests/stack.test`` (gaps, pitches, refused pads and pieces), drc and lvs of every stack
       point of ``signoff/primitives.toml``, and drc, lvs, abutment and routed of the three
       nand3_1 cells in ``signoff/central.toml``, whose three inputs each hold an mcon landing in
       the conformance test. ``magic/cells/nand3.tcl`` draws them and the demonstration cell
       ``demo_nand3_llh``.
   * - 17
     - The frame draws each implant band over the whole cell, so the nfet_01v8 at the rail of an
       LLH stack would lie under LVTN and read back as nfet_01v8_lvt. The mixed stack cannot be
       drawn, and the stack-device fault could never show.
     - high
     - ``imvt::stack`` draws an LVTN or HVTP piece over each run of same-type gates, lvtn.4b
       (hvtp.5) past them and on the template's band edges, and ``imvt::band_edges`` draws a piece
       that ends within lvtn.2 of a side edge to the edge. The frame gets a full-width band only
       where every device of that polarity shares its type.
     - The device check of ``make sweep-check``, which reads each chain's types from the output
       on the netlist that ``signoff extract`` writes, the conformance test's partial bands and
       types, the fault ``stack_band`` of ``signoff/primitives.toml``, and the fault
       ``stack_device`` of ``signoff/central.toml``, which draws gate B of imvt_f__nand3_1 as
       nfet_01v8 under no LVTN and must fail lvs. It is planted in the fast cell because the mixed
       pick's stack holds no nfet_01v8_lvt.
   * - 18
     - ``magic/build.tcl`` called Magic's ``quit``, which ends the process with status 0 before a
       later ``exit 1``, so a builder error left no GDS and ``make layouts`` still succeeded.
     - medium
     - An error leaves by ``exit 1`` with the cell's name and the message, and writes no GDS.
     - ``tests/build.test``: a builder that fails after painting, a missing builder, a missing
       netlist, a netlist of another cell, a name without drive, unequal nfet and pfet L, an
       nfet_01v8 below its model floor and four gate columns each exit 1 with no GDS, and a
       clean netlist builds.
   * - 19
     - Device sizes were written twice, in the schematic (W = 0.615 typed in
       ``xschem/imvt_f__inv_1.sch``) and in ``tech/sizes.tcl``, which drove the builder, and a
       unit test compared the two. A second swept cell would have rewritten ``tech/sizes.tcl``
       without the inverters.
     - medium
     - The schematic holds every size. Each builder reads type, W, L and fingers from the netlist
       that xschem exports (``magic/netlist.tcl``), and ``tech/sizes.tcl`` is gone. The sweep's
       report lists each cell's chosen devices in a table of its own, so a further swept cell
       writes a report beside it.
     - lvs in ``signoff/central.toml`` holds the layout to the schematic. ``tests/sizing.test``
       holds each schematic's exported netlist to the devices chosen in
       ``reports/inv_1_sizing.md``, and ``tests/netlist.test`` tests the reader.
   * - 20
     - The sweep picked the mixed inverter by the locked delay ratio alone, so the locked
       leakage ratio (at most 0.99) was never applied.
     - medium
     - Both ratios are read from the locked rows (``inv_1_mixed_delay_ratio``,
       ``inv_1_mixed_leakage_ratio``). Within a mixed assignment the pick is made among the
       sizings that meet both at every corner, and an assignment whose pick misses either is not
       chosen. The pick is nfet_01v8 with pfet_01v8 at a leakage ratio of 0.77 at tt and 0.83 at ss
       before layout (``reports/inv_1_sizing.md``, made by ``make sizes``).
     - ``tests/sizing.test``: a candidate just past and just inside each ratio, the worst arc as a
       rise and as a fall, a leakage miss at tt and at ss, and a pick that the ratios decide, in
       both orders of the table.
   * - 21
     - ``tests/faults/implant_pullback.patch`` applied only at an offset of 3 lines with fuzz 2,
       and ``git apply --check`` refused it, so a later edit of the builder could land the fault
       in the wrong place.
     - low
     - Both inverter faults are written again against ``magic/cells/inv.tcl``.
     - ``tests/faults.test`` fails a patch in ``tests/faults`` that needs fuzz or an offset with
       ``patch -p1 -F0``, or that does not say it is a deliberate test bug.

   * - 22
     - An enabled tri-state inverter with one pull-up chain had a band of 58% (fast) and 70%
       (slow) at tt, because one finger is at most 0.42 um of nfet_01v8_lvt, 0.48 um of
       pfet_01v8_hvt or 0.615 um of pfet_01v8 in the row.
     - high
     - ``imvt::stack`` takes a chain count. Chains run side by side, each odd one mirrored, so
       neighbouring chains share an output or rail contact and the two gates beside it share a
       pad. ``imvt::stack_of`` refuses a W above the row's widest finger of any type in the stack.
       The sizing engine (``benches/sizing``) takes a range of chains per stack from each cell's
       description. nand3_1 keeps one chain, because its builder draws one pfet column over each
       stack gate in five sites.
     - The stack points of ``signoff/primitives.toml`` at one, two and three chains, the device
       check's chain count, ``tests/stack.test``, and ``tests/sizing.test``. The edges bench on
       rdbuf_2 and latch_p_1 is pending with those cells.
   * - 23
     - A stack device of W 0.84 um and nf 2 needs li1 straps on its inner nodes (li.1 plus li.3
       on both sides, 0.51 um) where 0.33 um lies between contacted gates, and netgen merges
       devices in parallel only, never in series.
     - medium
     - Every stack device is one nf=1 instance per chain in the schematic.
       ``imvt::netlist::chains`` groups a netlist's devices into chains from the output to the
       rail and refuses a fingered device in a series chain, naming li.3.
     - ``tests/netlist.test`` (fingered and multiplied stack devices, and every netlist that
       cannot be grouped), ``tests/build.test`` (a fingered stack device and a fingered pull-up
       pfet of nand3_1 refused), lvs of the stack points, and lvs of the three nand3_1 cells,
       whose schematics hold one nf=1 instance per stack device.
   * - 24
     - A pad's poly spans 1.025 to 1.355 um, and a neighbouring column of another net at 0.36 um
       pitch broke poly.2 in Magic. A column with nfet and pfet gates on different nets leaves
       0.48 um between end caps, where a pad needs 0.69 um.
     - medium
     - The template derives ``pad_span``, ``pad_pitch`` and the pad clearances from poly.2:
       0.395 um centre to centre from an nfet end cap, 0.42 um from a pfet end cap and 0.42 um
       across the contact track, for a column of L 0.15 um (finding D17). ``imvt::check_pads``
       measures every pad against poly of other nets corner to corner, as Magic does. A gate of
       a split column takes its pad from ``imvt::jog_pad`` at an x where the other region has a
       source or drain contact, its poly jogged along the row poly.4 clear of its own diffusion.
       No library cell has a split column yet (latch_p_1 and rdbuf_2 will).
     - ``tests/stack.test`` (pads at poly.2 and one grid step under it, along and corner to
       corner, and a split column in Magic's full rules with each pad 0.42 um from the other
       net's end cap and one grid step closer refused), drc of the stack points and the
       demonstration cell, and drc and abutment of the three nand3_1 cells, whose pads the
       builder checks against the pull-up's columns.
   * - 25
     - Three contacted gates need 0.27 + 0.53 + 0.45 + 0.66 = 1.91 um (2.0 um with a threshold
       change), against the plan's four sites (1.84 um).
     - medium
     - nand3_1 takes five sites. The demonstration cell, an LLH nand3 drawn with ``imvt::stack``,
       needs 2.09 um and takes five sites (2.3 um): its diffusion starts at 0.23 um instead of
       diff_side_edge, so that the output's li1 crosses the contact track on the first li1 track
       with li.3 to the first pad.
     - The LEF of the three nand3_1 cells (five sites, 2.3 um, held by the lef check and
       ``[[rebuilt]]``), ``tests/build.test`` (a nand3 that would need a sixth site is refused),
       and the demonstration section of ``reports/primitive_sweep.md``.

   * - 26
     - With the fast pull-up, three pfet_01v8 leak at least 355 pA in the all-ones vector, so at
       least 96% of nand3_1's mean leakage over eight vectors is common to all eight stack orders
       at tt.
     - medium
     - The stack study reports the pull-down stack's own off current over the seven vectors where
       it is off, and the cell's mean leakage apart.
     - Pending with the stack study (``stack_study:*`` in ``signoff/pending``).
   * - 27
     - The Liberty tables equalled ngspice at their grid points but not between them. A
       ``signoff/models.toml`` run on the Liberty of 8723464 failed 7 of the arcs check's 150
       items, all of them between grid points: imvt_s__inv_1's cell_fall at tt reads 111.2 ps at
       slew 250 ps and load 6.25 fF, where ngspice gives 122.3 ps (-9.1%). Neighbouring indices
       were up to five times apart.
     - high
     - Each logic cell has its own grid, chosen outside CI by ``make grids``, which adds the
       midpoint of every gap where the table misses a midpoint's delay or slew by more than 2% and
       1 ps, at tt and ss, until every midpoint holds. CI characterises on the committed grids.
     - ``signoff/models.toml`` in CI, whose arcs check simulates one point between grid points of
       every table. ``reports/grids.md`` gives every table's worst midpoint, held to the committed
       grids by ``tests/grids.test``, which also runs the refinement on stand-in curves.
   * - 28
     - Bench decks whose instances are not written from the function table can leave out a side
       state and print an optimistic band.
     - medium
     - The decks are generated from the function table (finding D21).
     - ``tests/bench_decks.test`` and ``[[rebuilt]]`` (finding D21).
   * - 29
     - A report written after a later commit names that commit above the old run's figures.
     - medium
     - The report compares the input hashes of signoff's report.json with the tree (finding D23).
     - ``tests/report.test`` (finding D23).
   * - 30
     - A tap builder that loses its tap diffusion gives no finding in drc or lvs.
     - high
     - The configuration's tap cell must hold a ptap reaching VGND and an ntap reaching VPWR
       (finding D24).
     - ``tests/ties.test`` and the faults ``tap_tie`` and ``tap_tie_routed`` (finding D24).
   * - 31
     - Taps placed at exactly LU.2 leave row ends past 15 um once positions round to sites.
     - high
     - Taps at LU.2 less half the tap and one site (finding D20).
     - ``tests/tapcell.test`` and ``make taps`` (finding D20).
   * - 32
     - The li1 y pitch 0.34 um changed to 0.345 um passed every check once the views were rebuilt.
     - high
     - The template's pitches and offsets are held to the sky130hd technology LEF (finding D25).
     - ``tests/tracks.test`` (finding D25).
   * - 33
     - ``make pictures`` failed on a fresh clone.
     - low
     - One rule per tour, and every README command runs in CI or a test (finding D27).
     - ``tests/tour.test`` (finding D27).
   * - 34
     - Kind analog takes a cell as a block with its wells tied inside, so untapped study cells get
       nwell.4, LU.2 and LU.3 from Magic.
     - high
     - ``signoff/stack_study.toml`` sets row, tap and joined as central does.
     - Pending with the stack study (``stack_study:*``).
   * - 35
     - Refinement in CI costs about 280 transients per arc and corner, about 36 minutes on two
       cores for nand3_1 alone.
     - high
     - ``make grids`` runs outside CI and its indices are committed. The deck gives each load its
       own instance, so one transient per slew gives every load. ngspice runs with a largest step
       that grows with the input ramp, and a deck runs again with longer windows
       only where an output has not settled. One changed cell is extracted and characterised
       alone (finding D26). The grids that hold 2% have about six times the points of the old
       5 x 5 grids, so the whole library is projected past the budget.
     - The timing table of ``README.md`` and its projection for the whole library, which stays
       pending as ``imvtgen:ci:characterisation_budget``.
   * - 36
     - One Liberty file per flavour holds every configuration's cells, so a models check at CI
       order 1 would judge latch_p_1 and mux2i_1 before their configurations.
     - medium
     - ``signoff/models.toml`` runs after the last configuration of kind cells, which today is
       central.
     - The order of ``make signoff`` (central, models, primitives).
   * - 37
     - Specify delays written from the characteriser's figures would not come from the Liberty
       file (finding 14).
     - medium
     - The Verilog writer reads the tt Liberty. Its reader takes a table's indices from the
       table or from the template that it names, and refuses a spec point that is not an index
       value of the cell's own table.
     - ``tests/char.test`` (templates, a missing template, a spec point off either index), and
       signoff's liberty check, which holds each specify delay within its tables' range.
   * - 38
     - The sizing engine's pin capacitance before layout sits within 5% of the fast cell's, while
       the extracted Liberty gave +6.3% (mixed) and +8.9% (slow) for inv_1.
     - medium
     - The input-capacitance row is settled only by the Liberty's figure. The engine now measures
       pin capacitance as the characteriser does, and its report sets each pick beside the
       Liberty. The mixed inverter reads +1.0% and the nand3_1 cells at most 3.7% under the fast
       one, while the four-site slow inverter reads +9.6%, because its third gate column adds
       wiring (0.65 fF against 0.49 fF).
     - ``tests/liberty.test``, whose two misses stand with the pending row
       ``imvtgen:sizing:input_capacitance``.
   * - 39
     - Central's budget share was below what its six cells cost, and characterisation grows about
       sevenfold when nand3_1 and rdbuf_2 arrive.
     - high
     - Shares are set from a measured cost per arc, and the README projects the whole library
       from the cost of one arc state at one corner. Loading the models once per corner and
       worker, and the overhead row, are not built yet.
     - The timing table of ``README.md`` and its projection, pending as
       ``imvtgen:ci:characterisation_budget``.
   * - 40
     - A template change can move the sizing pick while CI's re-simulation of the old pick still
       passes.
     - medium
     - Each sizing report records the sha256 of the search's inputs, and CI fails with "run make
       sizes" when one differs. Not built yet.
     - Not covered yet. The sizing report is still rebuilt in CI and held by ``[[rebuilt]]``.
   * - 41
     - A disabled fast rdbuf_2 draws 693 pA with Z held low and 346 pA with Z held high, beyond
       signoff's factor of 1.35 within one input state.
     - medium
     - Liberty and the flavours bench use the input states with Z floating, and the sizing
       report gives the leakage with Z held at each rail.
     - Pending with rdbuf_2 (``imvtgen:cell:rdbuf_2``).
   * - 42
     - With the data devices nearest Z, a disabled rdbuf_2 shows Z internal nodes that depend on
       A, 2.4 to 5 times Z's own junction.
     - medium
     - The enable devices sit nearest Z, and Z's capacitance is measured at both levels of A and
       the larger written.
     - Pending with rdbuf_2 (``imvtgen:cell:rdbuf_2``).
   * - 43
     - The fast rdbuf_2 needs about 4.83 um with three chains, past the 4.60 um of ten sites.
     - low
     - No site target before the sizing report fixes the chains. The kit comparison uses the area
       drawn.
     - Pending with rdbuf_2 and the kit bench (``imvtgen:bench:kit``).

Findings while drawing
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by

   * - D1
     - Every side edge lies in the source-drain direction of the gates, where Magic's lvtn.3b asks
       0.415 um between a non-LVT gate and an LVT device. A gate-to-side-edge distance of 0.18 um
       (half of lvtn.3a) would give 0.36 um across an abutment.
     - medium
     - ``gate_side_edge`` is half of lvtn.3b rounded up to the grid (0.21 um).
     - ``imvt::check_gate_sides`` in the builders, and the gate checks of the conformance test.
   * - D2
     - A lone cell with pdiff 0.135 um from a side edge and nwell stopping at that edge breaks
       diff/tap.8.
     - medium
     - The nwell runs ``nwell_side`` (0.19 um) past both side edges in every cell, so
       neighbouring nwells overlap and merge.
     - Signoff's drc on each lone cell; the nwell check of the conformance test.
   * - D3
     - The NPC that Magic grows around the input poly contact lay 0.055 um from the side edge, so
       two cells mirrored across that edge broke npc.2 (found by signoff's abutment).
     - medium
     - The poly contact centre keeps half of npc.2 plus the NPC enclosure plus half a licon
       (0.32 um) from the side edge.
     - Abutment in ``signoff/central.toml``.
   * - D4
     - Taps one licon wide with licon.7 at both ends of the contact are 0.0697 um², under
       nsd.10b and psd.10b (0.07011 um²).
     - low
     - Taps are 0.415 um long. The select split moves to 1.145 um with them.
     - Signoff's drc on ``imvt__tap_1``.
   * - D5
     - Mask hints set from Tcl in Magic 8.3.629 are written to GDS but come back empty from a
       ``.mag`` save, so a layout reloaded from ``.mag`` would lose its bands.
     - low
     - The GDS written in the build session is the layout of record, and no ``.mag`` is kept.
     - Signoff reads ``build/gds``; abutment and the conformance test see the bands there.
   * - D6
     - The pfet region under HVTP is 0.48 um high (``hvtp_band`` less the gate keep-outs), so
       three sites hold at most 0.96 um of pfet_01v8_hvt in two columns, against 1.23 um of
       pfet_01v8 in the fast inverter.
     - high
     - ``inv_1`` takes a fourth site for a third gate column, and the sizing engine searches one to
       three fingers per device and special_nfet_01v8 widths. In ``reports/inv_1_sizing.md``
       (made by ``make sizes``) the slow inverter is still +12.2% at tt before layout at the fast
       cell's pin capacitance, and stays a listed miss (``imvtgen:sizing:imvt_s__inv_1``).
       The low-leakage mixed assignment (nfet_01v8_lvt with pfet_01v8_hvt) misses the band and the
       delay ratio, so the mixed inverter uses nfet_01v8 and pfet_01v8.
     - ``reports/inv_1_sizing.md`` (``make sizes``), ``tests/sizing.test``, and the edge and
       flavour bench rows of ``signoff/central.toml``.
   * - D7
     - A layout mutant that wired the ptap of ``imvt__tap_1`` to VPWR instead of VGND passed
       signoff's drc, abutment and lvs and the conformance test. Signoff's lvs does not judge a
       tap's ties in its own cell, and in a row that tap would hold the substrate at VPWR.
     - high
     - ``scripts/ties.py`` (``make ties``) traces every ptap to VGND and every ntap to VPWR
       through licon, li1, mcon and met1 in each cell's GDS. The fault ``tap_tie`` plants the
       mutant.
     - ``tests/ties.test`` and the fault ``tap_tie`` of ``signoff/central.toml``. In the routed
       tour the same patch fails the routed check's lvs, because the nfet bodies land on VPWR
       (fault ``tap_tie_routed``).
   * - D8
     - Leakage simulated at ngspice's default gmin of 1e-12 S, which adds about 1.8 pA per
       reverse-biased junction at 1.8 V. The extracted slow inverter read 12.32 pW (6.85 pA) at
       tt against 5.85 pW (3.25 pA) at 1e-15 S, while the fast and mixed inverters moved by 2.8%
       and 2.9%. These figures come from ``signoff sim signoff/central.toml flavours --corner tt``
       on the tree of commit f4d56f4, and from the same command on a copy of the configuration
       whose ``[spice]`` options read gmin=1e-12.
     - medium
     - ``signoff/central.toml`` sets gmin to 1e-15 S in its ``[spice]`` options, which signoff
       applies to every simulation, and the characteriser and the sizing engine read the same
       options. Below 1e-15 S leakage no longer moves. The mixed-over-fast leakage ratio did not
       change.
     - ``tests/benches.test`` (a second simulation at 1e-18 S), the leakage items of signoff's
       arcs check, and ``tests/char.test`` (the options reader).
   * - D9
     - Constant input capacitance was held by total gate width within 5% of the fast cell's. The
       characterised pin capacitance at tt is +6.3% for ``imvt_m__inv_1`` and +8.9% for
       ``imvt_s__inv_1`` over the fast cell's 2.49 fF (+6.2% and +7.1% at ss), with gate widths
       of +3.6% and +4.5%.
     - medium
     - The sizing engine measures each pin's capacitance before layout as charge over swing, as the
       characteriser does, and holds it within 5% of the fast cell's. imvt_m__inv_1 moved from
       0.49 / 2 x 0.61 um to 0.46 / 2 x 0.575 um and now reads +1.0% in ``lib/``. Layout adds
       0.65 fF to the four-site slow inverter against 0.49 fF to the fast one, so it reads +9.6%
       at tt and stays a listed miss (``imvtgen:sizing:input_capacitance``).
     - ``tests/liberty.test``, which holds every flavour's pin capacitance in ``lib/`` to the
       fast flavour's.
   * - D10
     - The ORFS flow stopped on the tour at three steps: repair_timing in floorplan and
       repair_design after global placement with RSZ-0022 (no buffers found), and
       clock_tree_synthesis with RSZ-0110 (no clock buffer), because the library has no buffer
       yet. Timing-driven global placement stopped the same way.
     - medium
     - A tour keeps its netlist as written, so ``block/tour.mk`` sets REMOVE_ABC_BUFFERS,
       SKIP_CTS_REPAIR_TIMING, SKIP_INCREMENTAL_REPAIR and GPL_TIMING_DRIVEN=0, and the hooks in
       ``block/hooks/`` leave out repair_design and CTS, which have no clock net to build on a
       tour. The register file (step 8) needs buf_2 (step 7) for both.
     - ``make tours`` in CI, and the routed check of ``signoff/central.toml``.
   * - D11
     - With every instance dont_touch from the start of floorplan, global_connect skipped them
       (ODB-0383), so the tour's cells had no supply net, and a dont_touch supply net made pdngen
       stop (ODB-0376).
     - high
     - The floorplan hook joins VPWR, VPB, VGND and VNB with the platform's own
       ``global_connect.tcl`` before it marks the instances dont_touch. Nets are left free.
     - The routed check's lvs of the central tour, which matches each transistor's body.
   * - D12
     - The kit's Magic technology locks scnfet, so ``imvt::fet`` painted nothing for a
       special_nfet_01v8 gate. The diffusion ran on under the poly, and signoff's lvs found D and
       S shorted on the first sweep point at W 0.36 um. Magic also writes areaid.standardc over a
       special_nfet_01v8 only inside a cell's FIXED_BBOX.
     - high
     - ``imvt::fet`` unlocks the layer of its device type before painting the gates, and every
       sweep point gets a FIXED_BBOX around all it holds.
     - drc and lvs of the special_nfet_01v8 points of ``signoff/primitives.toml``.
   * - D13
     - special_nfet_01v8 at L 0.18 um has no model in the runs that signoff makes: ngspice with
       ngbehavior=hsa scales 0.18 to just past 1.8e-7 m, where the last bin of the combined models
       ends ("could not find a valid modelname" at W 0.36 um and 0.42 um, while L 0.175 um runs).
     - medium
     - The template's lmax of special_nfet_01v8 is 0.175 um, so ``imvt::fet`` refuses L 0.18 um
       there, and the sweep's L values are 0.15, 0.175 and 0.5 um.
     - ``tests/fet.test`` (fet-special-long), the refused point at L 0.18 um of the sweep, and the
       current bench of ``signoff/primitives.toml`` at tt, ss and ff.
   * - D14
     - One instance of special_nfet_01v8 with W 1.44 um and nf 4, as ``imvt_fet.sym`` writes a
       fingered device, has no model, because the special_nfet_01v8 bins run on the whole W (0.36
       to 0.42 um). lvs still matches it against the four fingers of the layout.
     - medium
     - The sweep's current bench writes its reference devices one instance per finger. A library
       cell that needs several fingers of special_nfet_01v8 must write them the same way in its
       schematic to simulate before layout. No cell does yet.
     - The current bench of ``signoff/primitives.toml`` on the fingered special_nfet_01v8 points.
   * - D15
     - Signoff's lvs fails a cell whose schematic holds no device, so a guard ring or a via stack
       alone cannot be matched, though both are clean in drc.
     - medium
     - Each guard ring and via point holds a witness transistor. The via carries the witness's
       gate up to the port on its top layer, and the ring ties the witness's body (an nfet outside
       a p ring, a pfet in an nwell joined to an n ring's).
     - lvs of the guard ring and via points of ``signoff/primitives.toml``, which match each
       witness's gate or body to the port on the primitive.
   * - D16
     - Signoff's lvs merges parallel fingers, and with the fault ``point_fingers`` it also passed
       sweep_fet_009 drawn as one nfet_01v8 of W 1.44 um against four special_nfet_01v8 fingers of
       W 0.36 um in the schematic.
     - high
     - ``sweep/check.tcl`` reads every device of the netlist that ``signoff extract`` writes and
       holds its type, W, L, nets and finger count to the point's arguments
       (``make sweep-check``). The tool's part stays open as ``imvtgen:tool:lvs_special_type``.
     - ``tests/sweep_check.test``, the hand count of ``tests/sweep.test``, and the faults
       ``point_fingers`` and ``point_special_type`` of ``signoff/primitives.toml``.
   * - D17
     - The pad clearance of 0.395 um centre to centre holds for an nfet end cap, which ends
       0.105 um below the pad. A pfet end cap ends 0.045 um above it, and Magic measures poly.2
       corner to corner: a column 0.415 um from the pad broke poly.2 (0.2099 um) and 0.42 um
       passed.
     - medium
     - The template holds ``pad_clearance_nfet`` (0.395 um) and ``pad_clearance_pfet``
       (0.42 um) apart, and ``imvt::check_pads`` takes the exact distance for any L.
     - ``tests/stack.test`` (pad_corner cases) and the template's derivation.
   * - D18
     - A row cell in an analog configuration is judged by drc between taps only if the tap cell
       is listed, and signoff's lvs in kind analog then refuses ``imvt__tap_1`` with 'the
       schematic holds no device', while kind cells matches it (0 devices and 2 ports).
     - low
     - ``signoff/primitives.toml`` lists ``imvt__tap_1`` beside the demonstration cell. The tap's
       lvs stays open as ``primitives:lvs:imvt__tap_1`` with a 'tool:' reason, and the lvs of the
       same GDS and schematic in ``signoff/central.toml`` stands in.
     - lvs of ``imvt__tap_1`` in ``signoff/central.toml``.
   * - D19
     - With one contact track in the n-p gap, the drains of three parallel pfets cannot join the
       output in li1: the pfet source between them runs to VPWR, and the track holds the pads.
       A stack of two or more chains has one pad per input and chain in the same way, which li1
       on the track cannot join across the other inputs' pads.
     - medium
     - The demonstration cell joins its second pfet drain to the output in met1 on a met1 track
       below the VPWR rail, and the sweep's stack points join each position's pads on a met1 bar.
       A library cell with parallel pfets or chained stacks (nand3_1, rdbuf_2, latch_p_1) carries
       the same met1 in its LEF as an obstruction.
     - drc and lvs of the demonstration cell and of the stack points with two and three chains.

   * - D20
     - OpenROAD's tapcell at the full LU.2 distance puts the first tap 14.95 um from the start of a
       row, counted to the tap's centre. The first site of an inner row is served by the
       neighbouring row's tap, and the straight line from that tap's contact to the far side of
       the site is 15.27 um, past LU.2. The tour's 20 um core did not show it.
     - medium
     - ``tap_distance`` in ``tech/template.tcl`` is LU.2 less half the tap and one site
       (14.31 um). On a 100 um block of eight rows this places the same 30 taps.
     - ``tests/tapcell.test``, which runs the platform's tapcell in OpenROAD on an empty 100 um
       block of eight rows and holds its worst site within LU.2 with
       ``scripts/tap_distance.tcl`` (14.82 um), with the full distance kept as a case that fails.
       ``make taps`` holds each routed tour in the same way.
   * - D21
     - ``benches/edges.sp`` and ``benches/flavours.sp`` spelled out every arc, side state, input
       vector and port order as fixed text, and the tests only checked that each cell had an
       instance. A missing side state or vector would print an optimistic worst or mean.
     - high
     - ``benches/generate.tcl`` writes both decks from ``char::arcs``, ``char::vectors`` and each
       exported netlist's port order, and names itself in the decks' first lines. The committed
       decks are held to ``build/benches/`` by ``[[rebuilt]]``.
     - ``tests/bench_decks.test`` (stand-in NAND3 and XOR2 cells, a deck missing one side state,
       one missing a vector, one with a line over and one out of order), and the ``rebuilt``
       check of ``signoff/central.toml``.
   * - D22
     - The spec slew, the spec load, the thresholds and the ramp factor were typed in the
       benches, the characteriser, the sizing sweep and the report, and the report and README
       gave a 10 fF load for every cell, while rdbuf_2's is 20 fF.
     - medium
     - The cell table (``char/cells.tcl``) holds them once, with the load per cell
       (``char::spec_load``). The generated decks, the characteriser's deck, the sizing sweep's
       deck and the report read them, and the README's table of cells gives each cell's load.
     - ``tests/bench_decks.test`` (spec load per cell, ramp and threshold, the README's loads) and
       ``tests/report.test``.
   * - D23
     - ``scripts/central_report.tcl`` stamped the commit and tree state at the time of writing,
       so figures of an older signoff run could appear under a newer commit.
     - medium
     - The report reads the run's ``report.json`` with a JSON reader and fails, naming the files,
       when any of its inputs (a sha256 per file) differs from the tree. Its first lines name the
       script, the run and its verdict. ``make test`` writes it from CI's own run.
     - ``tests/report.test`` (an input changed after the run, a report.json without inputs, a
       garbled one) and the report step of ``make test``.
   * - D24
     - ``scripts/ties.py`` passed a tap cell that had no taps at all, because it traced only the
       taps that it found, and ``scripts/conformance.py`` typed the tap's name a second time.
     - high
     - Both scripts read the tap from the configuration's ``[library] tap``. ``ties.py`` fails
       unless that cell has a ptap in PSDM outside nwell reaching VGND and an ntap in NSDM inside
       nwell reaching VPWR.
     - ``tests/ties.test`` (a tap without its ptap, without its ntap, and with a ptap that does
       not reach VGND), ``tests/conformance.test`` and the fault ``tap_tie``.
   * - D25
     - A layout mutant that changed the template's li1 y pitch from 0.34 to 0.345 um passed drc,
       abutment, lvs, lef and the routed check once the views were rebuilt, because the builder,
       the conformance test and the platform's tracks all read the one template value.
     - medium
     - ``scripts/tracks.tcl`` (``make tracks``, before any layout or tour) holds the template's
       li1, met1 and met2 pitches and offsets to the PITCH and OFFSET of the tech LEF that the
       platform reads, and the row height to a whole number of met1 y pitches.
     - ``tests/tracks.test`` (each pitch and offset one grid step off either way, the row height
       one step off, and broken LEF and template inputs).
   * - D26
     - One grouped rule extracted every cell again when any layout changed, so every cell was
       characterised again, and the tap fault's copy characterised the inverters with it.
     - low
     - Each cell is extracted on its own, and its netlist in ``build/extracted`` is replaced only
       where it changed, so a cell drawn again the same way keeps its characterisation.
     - ``tests/rebuild.test`` (``make -n`` after one schematic is saved, and the Makefile's guards
       on empty cell and corner lists).
   * - D27
     - ``make pictures`` stopped on a fresh clone after ``make``, because the pattern rule's
       prerequisite held two ``%`` and make replaces only the first.
     - low
     - One rule per tour, run by ``make``. ``scripts/picture.py`` refuses a layout without placed
       cells or wires of its own, and an image left blank.
     - ``tests/tour.test`` (stand-in blocks, and the picture that ``make`` drew after the routed
       GDS).
   * - D28
     - The flavours deck named the input vectors of each cell 000 to 111 in a ``setcs`` list, which
       ngspice reads as numbers, so 001 became 1 and every cell with two or more inputs failed the
       flavours bench ('RHS ... i(vdd_imvt_f__nand3_1_1) invalid').
     - high
     - Each vector is named by its pins and levels (A1B0C1), as the side states are.
     - ``tests/bench_decks.test`` (the vector names of the stand-in NAND3 and XOR2 cells) and the
       flavours bench of ``signoff/central.toml`` on the three nand3_1 cells.
   * - D29
     - ngspice's operating point on a sizing deck of many candidates at gmin 1e-15 S ended on wrong
       points, such as a supply current of -30 nA.
     - medium
     - The sizing engine solves each input vector with a shunt of 1e14 and 5e13 ohm on every node
       (``rshunt``) and extrapolates to no shunt. The second simulation of the picks agrees within
       0.5%.
     - ``tests/sizing_cross.test`` (leakage of each pick from the schematic's own netlist, alone
       in its deck) and the engine's log cases in ``tests/cases/sizing_logs/``.
   * - D30
     - The fast nand3_1, centred before layout at +8.5% at tt and -22.7% at ss, measures 10.7% at
       tt and 22.5% at ss after extraction, because layout widens the gap between the corners.
     - medium
     - None yet. The engine centres on the schematic, and a pick re-centred on the extracted cell
       needs the search to run on extracted netlists. The band stays a listed miss
       (``central:spec:imvt_f__nand3_1_edge_band_tt``).
     - The edges bench rows of ``signoff/central.toml``.
   * - D31
     - ``tests/fet.test`` read each cell's devices of one polarity as one ``imvt::fet`` and stopped
       on the mixed-type stack of the first nand3_1 schematic.
     - low
     - The test draws every device type, W and L of each cell with its fingers added up.
     - ``tests/fet.test``.
   * - D32
     - Internal energy at 55 and 80 fF missed re-simulation by up to 94%: outputs ended windows 2%
       short, and bypass biased falling edges.
     - high
     - Energy subtracts only the load's swing within the window; ``bypass=0``.
     - ``tests/energy.test``.
   * - D33
     - A reader may take ss for the slow bound; at 1.60 V every logic cell is slower at -40 C than
       at 100 C.
     - medium
     - The README says that ss holds at 100 C only.
     - None; no cold corner is characterised.
