# inv_1 pre-layout sizing

## Chosen sizes

| cell | assignment | sites | cell width (um) | band tt / ss (%) | worst arc tt / ss (ps) | leakage tt / ss (pA) | capacitance against fast (%) |
|---|---|---|---|---|---|---|---|
| imvt_f__inv_1 | L/L | 3 | 1.38 | +7.9 / -9.1 | 97.6 / 129.7 | 94.7 / 806.5 | +0.0 |
| imvt_m__inv_1 | L/H | 3 | 1.38 | +4.2 / -10.9 | 102.5 / 140.4 | 72.6 / 670.1 | +1.3 |

## Assignments

| assignment | pull-down from Y | pull-up | count x W, down / up (um) | sites | tt rise (ps) | tt fall (ps) | tt band (%) | ss rise (ps) | ss fall (ps) | ss band (%) | worst arc tt / ss (ps) | leakage tt / ss (pA) | capacitance (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fast L/L | nfet_01v8_lvt | pfet_01v8 | 1 x 0.42 / 2 x 0.615 | 3 | 97.6 | 89.9 | +7.9 | 117.8 | 129.7 | -9.1 | 97.6 / 129.7 | 94.7 / 806.5 | +0.0 |
