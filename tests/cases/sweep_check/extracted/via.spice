* via, extracted by Magic
.subckt via A
Cw0 A untied_substrate 1.846e-17
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends via
