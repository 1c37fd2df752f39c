# nand3_1 pre-layout sizing

Written by `tclsh benches/sizing/sizing.tcl` (`make sizes`), which builds its ngspice decks from the topology of the fast flavour's exported netlist and runs them at tt and ss with libs.tech/combined/sky130.lib.spice. Every figure here is pre-layout: each device carries the kit's xschem diffusion estimates for one finger, and no wiring is modelled.

Inputs are straight ramps of 0.1 ns from 20 to 80% of the supply, delays are taken at 50%, and the output carries 10 fF. Each arc and side state of the characteriser's function table has an instance of its own. The band of an arc is (rise - fall) / max(rise, fall), positive when the rising output is the slower one, and a corner's band is that of the arc furthest from zero. Worst arc is the largest delay over arcs, side states and both edges. A pin's capacitance is the charge its source gives over an input edge divided by the swing, the larger over side states, averaged over the rising and falling input, as the characteriser measures it. Leakage is the supply current at DC (VPWR with VPB) averaged over all 8 input vectors.

| corner | process | supply | temperature | band limit |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | 10% |
| ss | ss | 1.60 V | 100 C | 25% |

## Device groups

The engine reads the groups from build/netlist/imvt_f__nand3_1.spice. magic/cells/nand3.tcl draws one pfet column over each gate of the stack, so the pull-up keeps one finger per input and the pull-down one chain, and the cell takes five sites at every width.

| side | devices | inputs from Y | count in the search |
|---|---|---|---|
| pull-down | one stack to VGND | A, B, C | 1 chain |
| pull-up | in parallel to VPWR | A, B, C | 1 finger per input |

An assignment is written pull-up / pull-down with one letter per type slot: one for devices in parallel, which share a type, and one per stack position from the output. L is nfet_01v8_lvt or pfet_01v8 and H is nfet_01v8 or pfet_01v8_hvt, and a stack holds its L positions nearest the output ("Design of Mixed Gates for Leakage Reduction", section 4.2). An nfet_01v8 finger below 0.42 um is drawn as special_nfet_01v8, and a stack takes one W for all its positions.

## Chosen sizes

The fast flavour holds its pull-down at one chain or finger of its widest finger and searches the pull-up for the centred band, fewest sites first. Its pick sets each pin's capacitance target at each corner. Every other assignment is searched at that capacitance: each pin must lie within 5% of the fast pick's at both corners. The 5% is our own rule (gate_width_tolerance in tech/template.tcl), not a limit of the specification.

Within an assignment the pick is the candidate inside the band at both corners (10% at tt and 25% at ss) with the fewest sites, and among those the centred one, whose larger band-to-limit ratio over the corners is least. When no candidate within the tolerance meets the band, the centred one is kept and listed under Misses.

The first table gives the devices that each schematic must hold, one line per type and finger width, and tests/sizing.test holds every schematic to it. The second gives the order of each stack from the output, which the same test holds. The last gives the figures of each pick.

| cell | device | fingers | finger W (um) | L (um) |
|---|---|---|---|---|
| imvt_f__nand3_1 | nfet_01v8_lvt | 3 | 0.42 | 0.15 |
| imvt_f__nand3_1 | pfet_01v8 | 3 | 0.58 | 0.15 |
| imvt_m__nand3_1 | nfet_01v8 | 3 | 0.455 | 0.15 |
| imvt_m__nand3_1 | pfet_01v8 | 3 | 0.49 | 0.15 |
| imvt_s__nand3_1 | nfet_01v8 | 3 | 0.46 | 0.15 |
| imvt_s__nand3_1 | pfet_01v8_hvt | 3 | 0.48 | 0.15 |

| cell | stack from the output |
|---|---|
| imvt_f__nand3_1 | nfet_01v8_lvt, nfet_01v8_lvt, nfet_01v8_lvt |
| imvt_m__nand3_1 | nfet_01v8, nfet_01v8, nfet_01v8 |
| imvt_s__nand3_1 | nfet_01v8, nfet_01v8, nfet_01v8 |

| cell | assignment | sites | cell width (um) | band tt / ss (%) | worst arc tt / ss (ps) | leakage tt / ss (pA) | capacitance against fast (%) |
|---|---|---|---|---|---|---|---|
| imvt_f__nand3_1 | L/LLL | 5 | 2.30 | +8.5 / -22.7 | 179.8 / 289.1 | 28.5 / 262.2 | +0.0 |
| imvt_m__nand3_1 | L/HHH | 5 | 2.30 | +8.2 / -20.2 | 211.8 / 331.3 | 12.8 / 125.0 | -1.2 |
| imvt_s__nand3_1 | H/HHH | 5 | 2.30 | +30.9 / +18.2 | 279.0 / 398.9 | 0.72 / 2.94 | -4.6 |

## Assignments

Each row is the pick of one assignment. Counts and finger widths are given as pull-down / pull-up, and capacitance is the pin and corner furthest from the fast pick's.

| assignment | pull-down from Y | pull-up | count x W, down / up (um) | sites | tt rise (ps) | tt fall (ps) | tt band (%) | ss rise (ps) | ss fall (ps) | ss band (%) | worst arc tt / ss (ps) | leakage tt / ss (pA) | capacitance (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast L/LLL | nfet_01v8_lvt, nfet_01v8_lvt, nfet_01v8_lvt | pfet_01v8 | 1 x 0.42 / 1 x 0.58 | 5 | 179.8 | 164.6 | +8.5 | 228.8 | 289.1 | -22.7 | 179.8 / 289.1 | 28.5 / 262.2 | +0.0 |
| slow H/HHH | nfet_01v8, nfet_01v8, nfet_01v8 | pfet_01v8_hvt | 1 x 0.46 / 1 x 0.48 | 5 | 279.0 | 192.8 | +30.9 | 398.9 | 326.4 | +18.2 | 279.0 / 398.9 | 0.72 / 2.94 | -4.6 |
| mixed L/LLH | nfet_01v8_lvt, nfet_01v8_lvt, nfet_01v8 | pfet_01v8 | 1 x 0.42 / 1 x 0.535 | 5 | 192.9 | 180.0 | +8.4 | 244.5 | 307.9 | -20.6 | 192.9 / 307.9 | 20.0 / 189.9 | -4.6 |
| mixed L/LHH | nfet_01v8_lvt, nfet_01v8, nfet_01v8 | pfet_01v8 | 1 x 0.42 / 1 x 0.535 | 5 | 194.6 | 188.7 | +3.0 | 246.6 | 326.4 | -26.3 | 194.6 / 326.4 | 19.9 / 189.1 | -4.5 |
| mixed L/HHH | nfet_01v8, nfet_01v8, nfet_01v8 | pfet_01v8 | 1 x 0.455 / 1 x 0.49 | 5 | 211.8 | 194.5 | +8.2 | 271.3 | 331.3 | -20.2 | 211.8 / 331.3 | 12.8 / 125.0 | -1.2 |
| mixed H/LLL (none within the tolerance, closest measured) | nfet_01v8_lvt, nfet_01v8_lvt, nfet_01v8_lvt | pfet_01v8_hvt | 1 x 0.42 / 1 x 0.48 | 5 | 269.5 | 162.2 | +39.8 | 385.4 | 284.1 | +26.3 | 269.5 / 385.4 | 1.03 / 5.43 | -13.3 |
| mixed H/LLH (none within the tolerance, closest measured) | nfet_01v8_lvt, nfet_01v8_lvt, nfet_01v8 | pfet_01v8_hvt | 1 x 0.42 / 1 x 0.48 | 5 | 270.6 | 178.8 | +34.9 | 387.1 | 304.9 | +21.7 | 270.6 / 387.1 | 0.91 / 4.81 | -13.3 |
| mixed H/LHH (none within the tolerance, closest measured) | nfet_01v8_lvt, nfet_01v8, nfet_01v8 | pfet_01v8_hvt | 1 x 0.42 / 1 x 0.48 | 5 | 273.2 | 187.3 | +31.4 | 390.7 | 323.2 | +17.6 | 273.2 / 390.7 | 0.82 / 3.98 | -13.0 |

## Mixed flavour

Within each mixed assignment the pick is made among the candidates whose worst arc is at most 1.20 times the fast pick's and whose mean leakage is at most 0.99 times the fast pick's at both corners, or among all when none is. The mixed flavour keeps the assignment with the least mean leakage at tt whose pick meets the band and both ratios ("Integrating a Dual-Vth Design Flow Using Mixed Vth Cell Libraries in EDA Tool", chapter 4, section A). Both ratio limits are the specification's (nand3_1_mixed_delay_ratio and nand3_1_mixed_leakage_ratio).

| assignment | worst arc over fast, tt | worst arc over fast, ss | leakage over fast, tt | leakage over fast, ss | result |
|---|---|---|---|---|---|
| L/LLH | 1.07 | 1.06 | 0.70 | 0.72 | leaks more |
| L/LHH | 1.08 | 1.13 | 0.70 | 0.72 | band -26.3% at ss |
| L/HHH | 1.18 | 1.15 | 0.45 | 0.48 | chosen |
| H/LLL | - | - | - | - | no candidate within 5% of the fast pin capacitance |
| H/LLH | - | - | - | - | no candidate within 5% of the fast pin capacitance |
| H/LHH | - | - | - | - | no candidate within 5% of the fast pin capacitance |

imvt_m__nand3_1 uses L/HHH: nfet_01v8, nfet_01v8, nfet_01v8 from Y with pfet_01v8. It leaks 12.8 pA at tt (0.45 times the fast pick's) with a worst arc 1.18 times the fast pick's at tt and 1.15 at ss, the least leakage of the 2 mixed assignments that meet the band and both ratios. L/LLH leaks 20.0 pA.

## Misses

- imvt_s__nand3_1 (H/HHH): no candidate within the capacitance rule meets the band. The centred one, 1 x 0.46 um down (nfet_01v8, nfet_01v8, nfet_01v8 from Y) with 1 x 0.48 um up (pfet_01v8_hvt), at 5 sites and capacitance -4.6%, has a band of +30.9% at tt and +18.2% at ss against limits of 10% at tt and 25% at ss. No measured candidate of this assignment is inside the band.

## Schematics against the picks

The engine reads what each flavour's exported schematic holds and measures it beside the candidates, outside the search, so that a change of pick shows its cause.

| cell | schematic | pick | band tt / ss (%) | capacitance (%) | result |
|---|---|---|---|---|---|
| imvt_f__nand3_1 | L/LLL 1x0.42/1x0.58 | L/LLL 1x0.42/1x0.58 | +8.5 / -22.7 | +0.0 | holds the pick |
| imvt_m__nand3_1 | L/HHH 1x0.455/1x0.49 | L/HHH 1x0.455/1x0.49 | +8.2 / -20.2 | -1.2 | holds the pick |
| imvt_s__nand3_1 | H/HHH 1x0.46/1x0.48 | H/HHH 1x0.46/1x0.48 | +30.9 / +18.2 | -4.6 | holds the pick |

## Input capacitance before and after layout

The Liberty in lib/ is characterised on the extracted cells with the same definition of pin capacitance. Each line sets it beside this engine's figure for the schematic that the Liberty was drawn from, so the difference is what layout adds: poly and li1 wiring, contacts and the drawn diffusion. Both deviations are against the fast flavour's own figure of the same kind.

| cell | sites | pin | corner | pre-layout (fF) | Liberty (fF) | layout adds (fF) | pre-layout against fast (%) | Liberty against fast (%) | cause |
|---|---|---|---|---|---|---|---|---|---|
| imvt_f__nand3_1 | 5 | A | tt | 1.241 | 1.606 | 0.365 | +0.0 | +0.0 | within 5% before and after |
| imvt_f__nand3_1 | 5 | B | tt | 1.221 | 1.565 | 0.344 | +0.0 | +0.0 | within 5% before and after |
| imvt_f__nand3_1 | 5 | C | tt | 1.220 | 1.509 | 0.290 | +0.0 | +0.0 | within 5% before and after |
| imvt_f__nand3_1 | 5 | A | ss | 1.211 | 1.576 | 0.365 | +0.0 | +0.0 | within 5% before and after |
| imvt_f__nand3_1 | 5 | B | ss | 1.189 | 1.535 | 0.345 | +0.0 | +0.0 | within 5% before and after |
| imvt_f__nand3_1 | 5 | C | ss | 1.187 | 1.478 | 0.291 | +0.0 | +0.0 | within 5% before and after |
| imvt_m__nand3_1 | 5 | A | tt | 1.246 | 1.610 | 0.365 | +0.4 | +0.3 | within 5% before and after |
| imvt_m__nand3_1 | 5 | B | tt | 1.215 | 1.559 | 0.344 | -0.5 | -0.4 | within 5% before and after |
| imvt_m__nand3_1 | 5 | C | tt | 1.212 | 1.501 | 0.289 | -0.6 | -0.6 | within 5% before and after |
| imvt_m__nand3_1 | 5 | A | ss | 1.210 | 1.575 | 0.365 | -0.1 | -0.1 | within 5% before and after |
| imvt_m__nand3_1 | 5 | B | ss | 1.176 | 1.522 | 0.346 | -1.1 | -0.8 | within 5% before and after |
| imvt_m__nand3_1 | 5 | C | ss | 1.172 | 1.463 | 0.291 | -1.2 | -1.0 | within 5% before and after |
| imvt_s__nand3_1 | 5 | A | tt | 1.217 | 1.582 | 0.365 | -1.9 | -1.5 | within 5% before and after |
| imvt_s__nand3_1 | 5 | B | tt | 1.187 | 1.531 | 0.344 | -2.8 | -2.2 | within 5% before and after |
| imvt_s__nand3_1 | 5 | C | tt | 1.183 | 1.472 | 0.288 | -3.0 | -2.5 | within 5% before and after |
| imvt_s__nand3_1 | 5 | A | ss | 1.171 | 1.535 | 0.365 | -3.4 | -2.6 | within 5% before and after |
| imvt_s__nand3_1 | 5 | B | ss | 1.136 | 1.482 | 0.346 | -4.5 | -3.5 | within 5% before and after |
| imvt_s__nand3_1 | 5 | C | ss | 1.132 | 1.423 | 0.291 | -4.6 | -3.7 | within 5% before and after |

The picks after layout follow from what layout added to the drawn flavours of the same site count, the mean where two give it. The search itself holds the pre-layout figure.

| cell | sites | pin | corner | pre-layout (fF) | layout adds (fF) | estimate after layout (fF) | against the fast pick after layout (%) |
|---|---|---|---|---|---|---|---|
| imvt_f__nand3_1 | 5 | A | tt | 1.241 | 0.365 | 1.605 | +0.0 |
| imvt_f__nand3_1 | 5 | B | tt | 1.221 | 0.344 | 1.565 | +0.0 |
| imvt_f__nand3_1 | 5 | C | tt | 1.220 | 0.289 | 1.509 | +0.0 |
| imvt_f__nand3_1 | 5 | A | ss | 1.211 | 0.365 | 1.576 | +0.0 |
| imvt_f__nand3_1 | 5 | B | ss | 1.189 | 0.346 | 1.535 | +0.0 |
| imvt_f__nand3_1 | 5 | C | ss | 1.187 | 0.291 | 1.478 | +0.0 |
| imvt_m__nand3_1 | 5 | A | tt | 1.246 | 0.365 | 1.610 | +0.3 |
| imvt_m__nand3_1 | 5 | B | tt | 1.215 | 0.344 | 1.559 | -0.4 |
| imvt_m__nand3_1 | 5 | C | tt | 1.212 | 0.289 | 1.501 | -0.5 |
| imvt_m__nand3_1 | 5 | A | ss | 1.210 | 0.365 | 1.575 | -0.1 |
| imvt_m__nand3_1 | 5 | B | ss | 1.176 | 0.346 | 1.522 | -0.9 |
| imvt_m__nand3_1 | 5 | C | ss | 1.172 | 0.291 | 1.463 | -1.0 |
| imvt_s__nand3_1 | 5 | A | tt | 1.217 | 0.365 | 1.582 | -1.5 |
| imvt_s__nand3_1 | 5 | B | tt | 1.187 | 0.344 | 1.531 | -2.2 |
| imvt_s__nand3_1 | 5 | C | tt | 1.183 | 0.289 | 1.472 | -2.4 |
| imvt_s__nand3_1 | 5 | A | ss | 1.171 | 0.365 | 1.536 | -2.6 |
| imvt_s__nand3_1 | 5 | B | ss | 1.136 | 0.346 | 1.482 | -3.5 |
| imvt_s__nand3_1 | 5 | C | ss | 1.132 | 0.291 | 1.423 | -3.7 |

## Search

A family is one assignment at one site count and one set of kit devices. Each round gives each family at most 4 new candidates, all of one round in one deck per corner. The first round of a family spreads its candidates over the family's range of pull-up to pull-down gate width, and each later one takes the candidates nearest the zero of the centring, interpolated between the measured candidates that bracket it. The fast flavour takes 2 rounds and the others 2, starting in the fast flavour's last round. The others keep each candidate's estimated capacitance 0.5 points inside the tolerance, from a linear model of each pin's capacitance in its gate width fitted to the measured candidates, and within each 1% step of ratio take the candidate nearest the target.

This cell took 50 candidates over 3 rounds, each round one ngspice run per corner shared with the other cells.

| assignment | devices | sites | round 1 | round 2 | round 3 |
|---|---|---|---|---|---|
| L/LLL | nfet_01v8_lvt, nfet_01v8_lvt, nfet_01v8_lvt, pfet_01v8 | 5 | 4 | 4 | - |
| H/HHH | nfet_01v8, nfet_01v8, nfet_01v8, pfet_01v8_hvt | 5 | - | 4 | 4 |
| L/LLH | nfet_01v8_lvt, nfet_01v8_lvt, nfet_01v8, pfet_01v8 | 5 | - | 4 | 4 |
| L/LHH | nfet_01v8_lvt, nfet_01v8, nfet_01v8, pfet_01v8 | 5 | - | 4 | - |
| L/HHH | nfet_01v8, nfet_01v8, nfet_01v8, pfet_01v8 | 5 | - | 4 | 4 |
| L/HHH | special_nfet_01v8, special_nfet_01v8, special_nfet_01v8, pfet_01v8 | 5 | - | 4 | 4 |
| H/LLL | nfet_01v8_lvt, nfet_01v8_lvt, nfet_01v8_lvt, pfet_01v8_hvt | 5 | - | 2 | - |
| H/LLH | nfet_01v8_lvt, nfet_01v8_lvt, nfet_01v8, pfet_01v8_hvt | 5 | - | 2 | - |
| H/LHH | nfet_01v8_lvt, nfet_01v8, nfet_01v8, pfet_01v8_hvt | 5 | - | 2 | - |
