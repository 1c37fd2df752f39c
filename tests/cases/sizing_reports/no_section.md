# inv_1 pre-layout sizing

## Sizes

| cell | device | fingers | finger W (um) | L (um) |
|---|---|---|---|---|
| imvt_case__inv_1 | nfet_01v8_lvt | 1 | 0.42 | 0.15 |
| imvt_case__inv_1 | pfet_01v8 | 2 | 0.615 | 0.15 |
| imvt_case__special_1 | special_nfet_01v8 | 1 | 0.38 | 0.15 |
| imvt_case__special_1 | pfet_01v8_hvt | 3 | 0.435 | 0.15 |

| cell | total W (um) | sites |
|---|---|---|
| imvt_case__inv_1 | 1.65 | 3 |
