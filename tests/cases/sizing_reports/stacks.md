# nand3_1 pre-layout sizing

## Chosen sizes

| cell | device | fingers | finger W (um) | L (um) |
|---|---|---|---|---|
| imvt_m__nand3_1 | nfet_01v8_lvt | 2 | 0.42 | 0.15 |

| cell | stack from the output |
|---|---|
| imvt_m__nand3_1 | nfet_01v8_lvt, nfet_01v8_lvt, nfet_01v8 |
