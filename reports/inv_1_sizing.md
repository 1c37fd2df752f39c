# inv_1 pre-layout sizing

Written by `tclsh benches/sizing/sizing.tcl` (`make sizes`), which builds its ngspice decks from the topology of the fast flavour's exported netlist and runs them at tt and ss with libs.tech/combined/sky130.lib.spice. Every figure here is pre-layout: each device carries the kit's xschem diffusion estimates for one finger, and no wiring is modelled.

Inputs are straight ramps of 0.1 ns from 20 to 80% of the supply, delays are taken at 50%, and the output carries 10 fF. Each arc and side state of the characteriser's function table has an instance of its own. The band of an arc is (rise - fall) / max(rise, fall), positive when the rising output is the slower one, and a corner's band is that of the arc furthest from zero. Worst arc is the largest delay over arcs, side states and both edges. A pin's capacitance is the charge its source gives over an input edge divided by the swing, the larger over side states, averaged over the rising and falling input, as the characteriser measures it. Leakage is the supply current at DC (VPWR with VPB) averaged over all 2 input vectors.

| corner | process | supply | temperature | band limit |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | 10% |
| ss | ss | 1.60 V | 100 C | 25% |

## Device groups

The engine reads the groups from build/netlist/imvt_f__inv_1.spice. magic/cells/inv.tcl draws each side as one device of one to three gate columns. Two columns fit in three sites and a third takes a fourth.

| side | devices | inputs from Y | count in the search |
|---|---|---|---|
| pull-down | in parallel to VGND | A | 1 to 3 fingers per input |
| pull-up | in parallel to VPWR | A | 1 to 3 fingers per input |

An assignment is written pull-up / pull-down with one letter per type slot: one for devices in parallel, which share a type, and one per stack position from the output. L is nfet_01v8_lvt or pfet_01v8 and H is nfet_01v8 or pfet_01v8_hvt, and a stack holds its L positions nearest the output ("Design of Mixed Gates for Leakage Reduction", section 4.2). An nfet_01v8 finger below 0.42 um is drawn as special_nfet_01v8, and a stack takes one W for all its positions.

## Chosen sizes

The fast flavour holds its pull-down at one chain or finger of its widest finger and searches the pull-up for the centred band, fewest sites first. Its pick sets each pin's capacitance target at each corner. Every other assignment is searched at that capacitance: each pin must lie within 5% of the fast pick's at both corners. The 5% is our own rule (gate_width_tolerance in tech/template.tcl), not a limit of the specification.

Within an assignment the pick is the candidate inside the band at both corners (10% at tt and 25% at ss) with the fewest sites, and among those the centred one, whose larger band-to-limit ratio over the corners is least. When no candidate within the tolerance meets the band, the centred one is kept and listed under Misses.

The first table gives the devices that each schematic must hold, one line per type and finger width, and tests/sizing.test holds every schematic to it. The last gives the figures of each pick.

| cell | device | fingers | finger W (um) | L (um) |
|---|---|---|---|---|
| imvt_f__inv_1 | nfet_01v8_lvt | 1 | 0.42 | 0.15 |
| imvt_f__inv_1 | pfet_01v8 | 2 | 0.615 | 0.15 |
| imvt_m__inv_1 | nfet_01v8 | 1 | 0.46 | 0.15 |
| imvt_m__inv_1 | pfet_01v8 | 2 | 0.575 | 0.15 |
| imvt_s__inv_1 | nfet_01v8 | 1 | 0.42 | 0.15 |
| imvt_s__inv_1 | pfet_01v8_hvt | 3 | 0.44 | 0.15 |

| cell | assignment | sites | cell width (um) | band tt / ss (%) | worst arc tt / ss (ps) | leakage tt / ss (pA) | capacitance against fast (%) |
|---|---|---|---|---|---|---|---|
| imvt_f__inv_1 | L/L | 3 | 1.38 | +7.9 / -9.1 | 97.6 / 129.7 | 94.7 / 806.5 | +0.0 |
| imvt_m__inv_1 | L/H | 3 | 1.38 | +4.2 / -10.9 | 102.5 / 140.4 | 72.6 / 670.1 | +1.3 |
| imvt_s__inv_1 | H/H | 4 | 1.84 | +12.2 / +5.6 | 119.7 / 163.8 | 3.20 / 3.25 | +4.0 |

## Assignments

Each row is the pick of one assignment. Counts and finger widths are given as pull-down / pull-up, and capacitance is the pin and corner furthest from the fast pick's.

| assignment | pull-down from Y | pull-up | count x W, down / up (um) | sites | tt rise (ps) | tt fall (ps) | tt band (%) | ss rise (ps) | ss fall (ps) | ss band (%) | worst arc tt / ss (ps) | leakage tt / ss (pA) | capacitance (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast L/L | nfet_01v8_lvt | pfet_01v8 | 1 x 0.42 / 2 x 0.615 | 3 | 97.6 | 89.9 | +7.9 | 117.8 | 129.7 | -9.1 | 97.6 / 129.7 | 94.7 / 806.5 | +0.0 |
| slow H/H | nfet_01v8 | pfet_01v8_hvt | 1 x 0.42 / 3 x 0.44 | 4 | 119.7 | 105.1 | +12.2 | 163.8 | 154.7 | +5.6 | 119.7 / 163.8 | 3.20 / 3.25 | +4.0 |
| mixed L/H | nfet_01v8 | pfet_01v8 | 1 x 0.46 / 2 x 0.575 | 3 | 102.5 | 98.2 | +4.2 | 125.0 | 140.4 | -10.9 | 102.5 / 140.4 | 72.6 / 670.1 | +1.3 |
| mixed H/L | nfet_01v8_lvt | pfet_01v8_hvt | 1 x 0.42 / 3 x 0.46 | 4 | 116.2 | 90.8 | +21.8 | 156.2 | 131.2 | +16.0 | 116.2 / 156.2 | 3.41 / 5.87 | +4.4 |

## Mixed flavour

Within each mixed assignment the pick is made among the candidates whose worst arc is at most 1.20 times the fast pick's and whose mean leakage is at most 0.99 times the fast pick's at both corners, or among all when none is. The mixed flavour keeps the assignment with the least mean leakage at tt whose pick meets the band and both ratios ("Integrating a Dual-Vth Design Flow Using Mixed Vth Cell Libraries in EDA Tool", chapter 4, section A). Both ratio limits are the specification's (inv_1_mixed_delay_ratio and inv_1_mixed_leakage_ratio).

| assignment | worst arc over fast, tt | worst arc over fast, ss | leakage over fast, tt | leakage over fast, ss | result |
|---|---|---|---|---|---|
| L/H | 1.05 | 1.08 | 0.77 | 0.83 | chosen |
| H/L | 1.19 | 1.20 | 0.04 | 0.01 | band +21.8% at tt, worst arc 1.205 times the fast one at ss |

imvt_m__inv_1 uses L/H: nfet_01v8 from Y with pfet_01v8. It leaks 72.6 pA at tt (0.77 times the fast pick's) with a worst arc 1.05 times the fast pick's at tt and 1.08 at ss, the only mixed assignment that meets the band and both ratios.

## Misses

- imvt_s__inv_1 (H/H): no candidate within the capacitance rule meets the band. The centred one, 1 x 0.42 um down (nfet_01v8 from Y) with 3 x 0.44 um up (pfet_01v8_hvt), at 4 sites and capacitance +4.0%, has a band of +12.2% at tt and +5.6% at ss against limits of 10% at tt and 25% at ss. No measured candidate of this assignment is inside the band.

## Schematics against the picks

The engine reads what each flavour's exported schematic holds and measures it beside the candidates, outside the search, so that a change of pick shows its cause.

| cell | schematic | pick | band tt / ss (%) | capacitance (%) | result |
|---|---|---|---|---|---|
| imvt_f__inv_1 | L/L 1x0.42/2x0.615 | L/L 1x0.42/2x0.615 | +7.9 / -9.1 | +0.0 | holds the pick |
| imvt_m__inv_1 | L/H 1x0.46/2x0.575 | L/H 1x0.46/2x0.575 | +4.2 / -10.9 | +1.3 | holds the pick |
| imvt_s__inv_1 | H/H 1x0.42/3x0.44 | H/H 1x0.42/3x0.44 | +12.2 / +5.6 | +4.0 | holds the pick |

## Input capacitance before and after layout

The Liberty in lib/ is characterised on the extracted cells with the same definition of pin capacitance. Each line sets it beside this engine's figure for the schematic that the Liberty was drawn from, so the difference is what layout adds: poly and li1 wiring, contacts and the drawn diffusion. Both deviations are against the fast flavour's own figure of the same kind.

| cell | sites | pin | corner | pre-layout (fF) | Liberty (fF) | layout adds (fF) | pre-layout against fast (%) | Liberty against fast (%) | cause |
|---|---|---|---|---|---|---|---|---|---|
| imvt_f__inv_1 | 3 | A | tt | 1.994 | 2.487 | 0.493 | +0.0 | +0.0 | within 5% before and after |
| imvt_f__inv_1 | 3 | A | ss | 1.960 | 2.453 | 0.493 | +0.0 | +0.0 | within 5% before and after |
| imvt_m__inv_1 | 3 | A | tt | 2.020 | 2.512 | 0.491 | +1.3 | +1.0 | within 5% before and after |
| imvt_m__inv_1 | 3 | A | ss | 1.982 | 2.473 | 0.491 | +1.2 | +0.9 | within 5% before and after |
| imvt_s__inv_1 | 4 | A | tt | 2.075 | 2.727 | 0.652 | +4.0 | +9.6 | layout adds +0.159 fF against the fast cell's pin |
| imvt_s__inv_1 | 4 | A | ss | 1.990 | 2.644 | 0.653 | +1.6 | +7.8 | layout adds +0.160 fF against the fast cell's pin |

The picks after layout follow from what layout added to the drawn flavours of the same site count, the mean where two give it. The search itself holds the pre-layout figure.

| cell | sites | pin | corner | pre-layout (fF) | layout adds (fF) | estimate after layout (fF) | against the fast pick after layout (%) |
|---|---|---|---|---|---|---|---|
| imvt_f__inv_1 | 3 | A | tt | 1.994 | 0.492 | 2.486 | +0.0 |
| imvt_f__inv_1 | 3 | A | ss | 1.960 | 0.492 | 2.452 | +0.0 |
| imvt_m__inv_1 | 3 | A | tt | 2.020 | 0.492 | 2.512 | +1.1 |
| imvt_m__inv_1 | 3 | A | ss | 1.982 | 0.492 | 2.474 | +0.9 |
| imvt_s__inv_1 | 4 | A | tt | 2.075 | 0.652 | 2.727 | +9.7 |
| imvt_s__inv_1 | 4 | A | ss | 1.990 | 0.653 | 2.644 | +7.8 |

## Search

A family is one assignment at one site count and one set of kit devices. Each round gives each family at most 4 new candidates, all of one round in one deck per corner. The first round of a family spreads its candidates over the family's range of pull-up to pull-down gate width, and each later one takes the candidates nearest the zero of the centring, interpolated between the measured candidates that bracket it. The fast flavour takes 2 rounds and the others 2, starting in the fast flavour's last round. The others keep each candidate's estimated capacitance 0.5 points inside the tolerance, from a linear model of each pin's capacitance in its gate width fitted to the measured candidates, and within each 1% step of ratio take the candidate nearest the target.

This cell took 67 candidates over 3 rounds, each round one ngspice run per corner shared with the other cells.

| assignment | devices | sites | round 1 | round 2 | round 3 |
|---|---|---|---|---|---|
| L/L | nfet_01v8_lvt, pfet_01v8 | 3 | 4 | - | - |
| L/L | nfet_01v8_lvt, pfet_01v8 | 4 | 4 | 4 | - |
| H/H | nfet_01v8, pfet_01v8_hvt | 3 | - | 4 | 4 |
| H/H | special_nfet_01v8, pfet_01v8_hvt | 3 | - | 4 | - |
| H/H | nfet_01v8, pfet_01v8_hvt | 4 | - | 4 | 1 |
| H/H | special_nfet_01v8, pfet_01v8_hvt | 4 | - | 4 | 3 |
| L/H | nfet_01v8, pfet_01v8 | 3 | - | 4 | 4 |
| L/H | special_nfet_01v8, pfet_01v8 | 3 | - | 4 | 1 |
| L/H | nfet_01v8, pfet_01v8 | 4 | - | 4 | - |
| L/H | special_nfet_01v8, pfet_01v8 | 4 | - | 4 | - |
| H/L | nfet_01v8_lvt, pfet_01v8_hvt | 3 | - | - | 2 |
| H/L | nfet_01v8_lvt, pfet_01v8_hvt | 4 | - | 4 | 4 |
