# inv_1 pre-layout sizing

Written by `tclsh benches/sizing/sizing.tcl`, which runs benches/sizing/inv_1.sp in ngspice at tt and ss. Every figure here is pre-layout (unextracted): each finger is one device with the kit's xschem diffusion estimates, and no wiring is modelled.

Delays are taken at 50% of the supply with a straight 0.1 ns input ramp (20 to 80%) and a 10 fF load. The band is (rise - fall) / max(rise, fall), positive when the rising output is the slower one. Leakage is the supply current at DC (VPWR with VPB) averaged over A = 0 and A = 1.

| corner | process | supply | temperature | band limit |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | 10% |
| ss | ss | 1.60 V | 100 C | 25% |

## Chosen sizes

We size each flavour for equal worst rise and worst fall at constant input capacitance. The fast flavour is swept over every sizing the row allows, and its pick sets the reference total gate width (all nfet and pfet fingers together, 1.65 um). We take constant input capacitance to mean that the total gate width of every other flavour lies within 5% of that reference, which is 1.57 to 1.73 um here. The 5% is our own rule (gate_width_tolerance in tech/template.tcl), not a limit of the specification. The measured input capacitance of each flavour will replace the total gate width once the characteriser writes it.

Within an assignment we keep the sizings inside the band at both corners and among them those of the fewest sites. Two gate columns per device fit in three sites and a third column takes a fourth, so four sites are used only when no three-site sizing meets the band. Of these we keep the centred sizing, the one whose larger band-to-limit ratio over the two corners is least, so that both corners keep the most room after extraction. When no sizing within the tolerance meets the band, the centred one is kept and listed under Misses.

The first table gives the devices that each cell's schematic must hold, one line per device type, with its fingers, finger width and L. tests/sizing.test holds every schematic to it. The second gives the figures of each pick.

| cell | device | fingers | finger W (um) | L (um) |
|---|---|---|---|---|
| imvt_f__inv_1 | nfet_01v8_lvt | 1 | 0.42 | 0.15 |
| imvt_f__inv_1 | pfet_01v8 | 2 | 0.615 | 0.15 |
| imvt_m__inv_1 | nfet_01v8 | 1 | 0.49 | 0.15 |
| imvt_m__inv_1 | pfet_01v8 | 2 | 0.61 | 0.15 |
| imvt_s__inv_1 | nfet_01v8 | 1 | 0.42 | 0.15 |
| imvt_s__inv_1 | pfet_01v8_hvt | 3 | 0.435 | 0.15 |

| cell | total W (um) | sites | cell width (um) | tt band (%) | ss band (%) | leakage tt (pA) |
|---|---|---|---|---|---|---|
| imvt_f__inv_1 | 1.65 | 3 | 1.38 | +7.9 | -9.1 | 94.7 |
| imvt_m__inv_1 | 1.71 | 3 | 1.38 | +3.7 | -10.3 | 91.6 |
| imvt_s__inv_1 | 1.725 | 4 | 1.84 | +12.9 | +6.7 | 3.2 |

## Assignments

Each row is the pick of one assignment of thresholds. An nfet_01v8 finger below 0.42 um is a special_nfet_01v8.

| assignment | devices (n, p) | nf (n / p) | finger W (n / p, um) | total W (um) | sites | tt rise (ps) | tt fall (ps) | tt band (%) | ss rise (ps) | ss fall (ps) | ss band (%) | leakage tt (pA) | worst arc tt / ss (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast | nfet_01v8_lvt, pfet_01v8 | 1 / 2 | 0.42 / 0.615 | 1.65 | 3 | 97.6 | 89.9 | +7.9 | 117.8 | 129.7 | -9.1 | 94.7 | 97.6 / 129.7 |
| slow | nfet_01v8, pfet_01v8_hvt | 1 / 3 | 0.42 / 0.435 | 1.725 | 4 | 120.5 | 105.0 | +12.9 | 165.7 | 154.6 | +6.7 | 3.2 | 120.5 / 165.7 |
| mixed, lvt nfet | nfet_01v8_lvt, pfet_01v8_hvt | 1 / 3 | 0.42 / 0.435 | 1.725 | 4 | 120.0 | 90.4 | +24.6 | 164.8 | 130.5 | +20.8 | 3.6 | 120.0 / 164.8 |
| mixed, nominal nfet | nfet_01v8, pfet_01v8 | 1 / 2 | 0.49 / 0.61 | 1.71 | 3 | 98.8 | 95.1 | +3.7 | 119.7 | 133.4 | -10.3 | 91.6 | 98.8 / 133.4 |

## Mixed flavour

Within each mixed assignment the pick is made among the sizings whose worst arc is within 1.20 times that of the fast flavour and whose mean leakage is at most 0.99 times the fast flavour's at both corners, or among all when none is. The mixed flavour then keeps the assignment with the least mean leakage at tt whose pick meets the band and both ratios ("Integrating a Dual-Vth Design Flow Using Mixed Vth Cell Libraries in EDA Tool", chapter 4, section A). Both ratio limits are the specification's.

| assignment | worst arc over fast, tt | worst arc over fast, ss | leakage over fast, tt | leakage over fast, ss | result |
|---|---|---|---|---|---|
| mixed, lvt nfet | 1.23 | 1.27 | 0.04 | 0.01 | band +24.6% at tt, worst arc 1.230 times the fast one at tt, worst arc 1.271 times the fast one at ss |
| mixed, nominal nfet | 1.01 | 1.03 | 0.97 | 0.98 | chosen |

imvt_m__inv_1 uses nfet_01v8, pfet_01v8.

## Misses

- slow: no sizing within the total rule meets the band. The centred one, 1 x 0.42 um of nfet_01v8 with 3 x 0.435 um of pfet_01v8_hvt (total 1.725 um, 4 sites), has a band of +12.9% at tt and +6.7% at ss against limits of 10% and 25%. The nearest reference sizing inside the band, 1 x 0.42 um with 3 x 0.46 um, has a total of 1.8 um (+9.1% against the fast total) and a band of +9.6% at tt and +1.1% at ss.

## Sweep

The sweep is a fixed list built from tech/template.tcl: 1 to 3 fingers per device and finger widths from each type's model floor (special_nfet_01v8 for nfet_01v8) to the widest finger its part of the row holds. The fast flavour is swept on the 0.005 um grid. The other assignments are swept within the total rule on the finest step that keeps each list to 450 sizings or fewer, together with reference sizings beyond the rule that are never chosen: one nfet finger at each model floor against 3 pfet fingers of every width. Each table lists the best five sizings within the rule by score, and the chosen one when it is not among them.

### Fast (nfet_01v8_lvt, pfet_01v8)

360 sizings, every sizing.

| score | nf (n / p) | finger W (n / p, um) | total W (um) | sites | tt rise (ps) | tt fall (ps) | tt band (%) | ss rise (ps) | ss fall (ps) | ss band (%) | leakage tt (pA) | worst arc tt / ss (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.48 | 1 / 3 | 0.42 / 0.455 | 1.785 | 4 | 94.9 | 90.7 | +4.4 | 115.4 | 131.1 | -12.0 | 33.4 | 94.9 / 131.1 |
| 0.51 | 1 / 3 | 0.42 / 0.46 | 1.8 | 4 | 94.3 | 90.8 | +3.7 | 114.5 | 131.2 | -12.8 | 35.7 | 94.3 / 131.2 |
| 0.51 | 1 / 3 | 0.42 / 0.45 | 1.77 | 4 | 95.5 | 90.7 | +5.1 | 116.3 | 131.0 | -11.2 | 31.1 | 95.5 / 131.0 |
| 0.54 | 1 / 3 | 0.42 / 0.465 | 1.815 | 4 | 93.7 | 90.9 | +3.1 | 113.6 | 131.3 | -13.5 | 38.2 | 93.7 / 131.3 |
| 0.57 | 1 / 3 | 0.42 / 0.47 | 1.83 | 4 | 93.2 | 90.9 | +2.4 | 112.7 | 131.5 | -14.3 | 40.7 | 93.2 / 131.5 |
| 0.79 (chosen) | 1 / 2 | 0.42 / 0.615 | 1.65 | 3 | 97.6 | 89.9 | +7.9 | 117.8 | 129.7 | -9.1 | 94.7 | 97.6 / 129.7 |

### Slow (nfet_01v8, pfet_01v8_hvt)

407 sizings within the total rule on a 0.005 um step, and 14 reference sizings.

| score | nf (n / p) | finger W (n / p, um) | total W (um) | sites | tt rise (ps) | tt fall (ps) | tt band (%) | ss rise (ps) | ss fall (ps) | ss band (%) | leakage tt (pA) | worst arc tt / ss (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1.29 (chosen) | 1 / 3 | 0.42 / 0.435 | 1.725 | 4 | 120.5 | 105.0 | +12.9 | 165.7 | 154.6 | +6.7 | 3.2 | 120.5 / 165.7 |
| 1.35 | 1 / 3 | 0.42 / 0.43 | 1.71 | 4 | 121.4 | 104.9 | +13.5 | 167.7 | 154.4 | +7.9 | 3.3 | 121.4 / 167.7 |
| 1.36 | 1 / 3 | 0.425 / 0.435 | 1.73 | 4 | 120.6 | 104.2 | +13.6 | 165.8 | 152.8 | +7.8 | 3.3 | 120.6 / 165.8 |
| 1.42 | 1 / 3 | 0.425 / 0.43 | 1.715 | 4 | 121.4 | 104.1 | +14.2 | 167.8 | 152.6 | +9.0 | 3.3 | 121.4 / 167.8 |
| 1.42 | 1 / 3 | 0.42 / 0.425 | 1.695 | 4 | 122.3 | 104.9 | +14.2 | 169.8 | 154.2 | +9.2 | 3.3 | 122.3 / 169.8 |

The best sizing with special_nfet_01v8 fingers, 1 x 0.36 um with 3 x 0.455 um, scores 1.48 with a band of +14.8% at tt and -8.2% at ss.

### Mixed, lvt nfet (nfet_01v8_lvt, pfet_01v8_hvt)

21 sizings within the total rule on a 0.005 um step, and 9 reference sizings.

| score | nf (n / p) | finger W (n / p, um) | total W (um) | sites | tt rise (ps) | tt fall (ps) | tt band (%) | ss rise (ps) | ss fall (ps) | ss band (%) | leakage tt (pA) | worst arc tt / ss (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 2.46 (chosen) | 1 / 3 | 0.42 / 0.435 | 1.725 | 4 | 120.0 | 90.4 | +24.6 | 164.8 | 130.5 | +20.8 | 3.6 | 120.0 / 164.8 |
| 2.52 | 1 / 3 | 0.42 / 0.43 | 1.71 | 4 | 120.8 | 90.4 | +25.2 | 166.8 | 130.4 | +21.8 | 3.7 | 120.8 / 166.8 |
| 2.58 | 1 / 3 | 0.42 / 0.425 | 1.695 | 4 | 121.7 | 90.3 | +25.8 | 168.9 | 130.3 | +22.8 | 3.7 | 121.7 / 168.9 |
| 2.64 | 1 / 3 | 0.42 / 0.42 | 1.68 | 4 | 122.6 | 90.2 | +26.4 | 171.0 | 130.2 | +23.9 | 3.8 | 122.6 / 171.0 |
| 6.18 | 2 / 2 | 0.42 / 0.445 | 1.73 | 3 | 153.9 | 58.9 | +61.8 | 216.9 | 85.3 | +60.7 | 2.9 | 153.9 / 216.9 |

### Mixed, nominal nfet (nfet_01v8, pfet_01v8)

393 sizings within the total rule on a 0.01 um step, and 68 reference sizings.

| score | nf (n / p) | finger W (n / p, um) | total W (um) | sites | tt rise (ps) | tt fall (ps) | tt band (%) | ss rise (ps) | ss fall (ps) | ss band (%) | leakage tt (pA) | worst arc tt / ss (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.41 (chosen) | 1 / 2 | 0.49 / 0.61 | 1.71 | 3 | 98.8 | 95.1 | +3.7 | 119.7 | 133.4 | -10.3 | 91.6 | 98.8 / 133.4 |
| 0.43 | 1 / 2 | 0.5 / 0.615 | 1.73 | 3 | 98.3 | 94.1 | +4.3 | 119.1 | 131.3 | -9.3 | 94.3 | 98.3 / 131.3 |
| 0.43 | 1 / 2 | 0.48 / 0.6 | 1.68 | 3 | 99.8 | 96.1 | +3.7 | 121.1 | 135.6 | -10.7 | 86.1 | 99.8 / 135.6 |
| 0.43 | 1 / 3 | 0.47 / 0.42 | 1.73 | 4 | 100.3 | 97.7 | +2.6 | 124.0 | 139.0 | -10.8 | 19.0 | 100.3 / 139.0 |
| 0.43 | 1 / 2 | 0.49 / 0.615 | 1.72 | 3 | 98.3 | 95.1 | +3.2 | 119.0 | 133.5 | -10.9 | 94.3 | 98.3 / 133.5 |

The best sizing with special_nfet_01v8 fingers, 1 x 0.41 um with 2 x 0.58 um, scores 0.80 with a band of +5.7% at tt and -20.1% at ss.
