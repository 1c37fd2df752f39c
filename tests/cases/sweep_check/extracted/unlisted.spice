* unlisted, extracted by Magic
.subckt unlisted A
Cw0 A untied_substrate 1.846e-17
.ends unlisted
