# inv_1 pre-layout sizing

## Chosen sizes

| cell | device | fingers | finger W (um) | L (um) |
|---|---|---|---|---|

