imvt flavour bench, written by benches/generate.tcl
* Generated from the cell table (char/cells.tcl) and the exported netlists. Edit the generator,
* then run make update-views.

* SUPPLY AND INPUT
* A straight ramp of 0.1 ns from 20 to 80% spans 0.1 / 0.6 ns from rail to rail. The input
* rises at 0.2 ns and falls at 2.2 ns, and every output settles well inside the 2 ns between.
.param ramp={0.1n/0.6}
.csparam supply={vdd}
VDD vpwr 0 {vdd}
VIN in 0 PWL(0 0 0.2n 0 {0.2n+ramp} {vdd} 2.2n {vdd} {2.2n+ramp} 0)

* ARCS
* One instance per arc and side state with the cell's spec load. Side inputs are tied to the
* rail that lets the pin through. Each instance is listed in arcs below as its cell, its
* switching pin and its output node.
Ximvt_f__inv_1_A in 0 0 vpwr vpwr imvt_f__inv_1_A imvt_f__inv_1
Cimvt_f__inv_1_A imvt_f__inv_1_A 0 10f

Ximvt_m__inv_1_A in 0 0 vpwr vpwr imvt_m__inv_1_A imvt_m__inv_1
Cimvt_m__inv_1_A imvt_m__inv_1_A 0 10f

Ximvt_s__inv_1_A in 0 0 vpwr vpwr imvt_s__inv_1_A imvt_s__inv_1
Cimvt_s__inv_1_A imvt_s__inv_1_A 0 10f

Ximvt_f__nand3_1_A_B1C1 in vpwr vpwr 0 0 vpwr vpwr imvt_f__nand3_1_A_B1C1 imvt_f__nand3_1
Cimvt_f__nand3_1_A_B1C1 imvt_f__nand3_1_A_B1C1 0 10f
Ximvt_f__nand3_1_B_A1C1 vpwr in vpwr 0 0 vpwr vpwr imvt_f__nand3_1_B_A1C1 imvt_f__nand3_1
Cimvt_f__nand3_1_B_A1C1 imvt_f__nand3_1_B_A1C1 0 10f
Ximvt_f__nand3_1_C_A1B1 vpwr vpwr in 0 0 vpwr vpwr imvt_f__nand3_1_C_A1B1 imvt_f__nand3_1
Cimvt_f__nand3_1_C_A1B1 imvt_f__nand3_1_C_A1B1 0 10f

Ximvt_m__nand3_1_A_B1C1 in vpwr vpwr 0 0 vpwr vpwr imvt_m__nand3_1_A_B1C1 imvt_m__nand3_1
Cimvt_m__nand3_1_A_B1C1 imvt_m__nand3_1_A_B1C1 0 10f
Ximvt_m__nand3_1_B_A1C1 vpwr in vpwr 0 0 vpwr vpwr imvt_m__nand3_1_B_A1C1 imvt_m__nand3_1
Cimvt_m__nand3_1_B_A1C1 imvt_m__nand3_1_B_A1C1 0 10f
Ximvt_m__nand3_1_C_A1B1 vpwr vpwr in 0 0 vpwr vpwr imvt_m__nand3_1_C_A1B1 imvt_m__nand3_1
Cimvt_m__nand3_1_C_A1B1 imvt_m__nand3_1_C_A1B1 0 10f

Ximvt_s__nand3_1_A_B1C1 in vpwr vpwr 0 0 vpwr vpwr imvt_s__nand3_1_A_B1C1 imvt_s__nand3_1
Cimvt_s__nand3_1_A_B1C1 imvt_s__nand3_1_A_B1C1 0 10f
Ximvt_s__nand3_1_B_A1C1 vpwr in vpwr 0 0 vpwr vpwr imvt_s__nand3_1_B_A1C1 imvt_s__nand3_1
Cimvt_s__nand3_1_B_A1C1 imvt_s__nand3_1_B_A1C1 0 10f
Ximvt_s__nand3_1_C_A1B1 vpwr vpwr in 0 0 vpwr vpwr imvt_s__nand3_1_C_A1B1 imvt_s__nand3_1
Cimvt_s__nand3_1_C_A1B1 imvt_s__nand3_1_C_A1B1 0 10f

* INPUT VECTORS
* One instance per cell and input vector, each with its own supply VDD_CELL_VECTOR, where VECTOR
* names each input and its level in the cell table's order (A1B0C1). Inputs sit on the rails.
VDD_imvt_f__inv_1_A0 vpwr_imvt_f__inv_1_A0 0 {vdd}
Xleak_imvt_f__inv_1_A0 0 0 0 vpwr_imvt_f__inv_1_A0 vpwr_imvt_f__inv_1_A0 leak_imvt_f__inv_1_A0 imvt_f__inv_1
VDD_imvt_f__inv_1_A1 vpwr_imvt_f__inv_1_A1 0 {vdd}
Xleak_imvt_f__inv_1_A1 vpwr 0 0 vpwr_imvt_f__inv_1_A1 vpwr_imvt_f__inv_1_A1 leak_imvt_f__inv_1_A1 imvt_f__inv_1

VDD_imvt_m__inv_1_A0 vpwr_imvt_m__inv_1_A0 0 {vdd}
Xleak_imvt_m__inv_1_A0 0 0 0 vpwr_imvt_m__inv_1_A0 vpwr_imvt_m__inv_1_A0 leak_imvt_m__inv_1_A0 imvt_m__inv_1
VDD_imvt_m__inv_1_A1 vpwr_imvt_m__inv_1_A1 0 {vdd}
Xleak_imvt_m__inv_1_A1 vpwr 0 0 vpwr_imvt_m__inv_1_A1 vpwr_imvt_m__inv_1_A1 leak_imvt_m__inv_1_A1 imvt_m__inv_1

VDD_imvt_s__inv_1_A0 vpwr_imvt_s__inv_1_A0 0 {vdd}
Xleak_imvt_s__inv_1_A0 0 0 0 vpwr_imvt_s__inv_1_A0 vpwr_imvt_s__inv_1_A0 leak_imvt_s__inv_1_A0 imvt_s__inv_1
VDD_imvt_s__inv_1_A1 vpwr_imvt_s__inv_1_A1 0 {vdd}
Xleak_imvt_s__inv_1_A1 vpwr 0 0 vpwr_imvt_s__inv_1_A1 vpwr_imvt_s__inv_1_A1 leak_imvt_s__inv_1_A1 imvt_s__inv_1

VDD_imvt_f__nand3_1_A0B0C0 vpwr_imvt_f__nand3_1_A0B0C0 0 {vdd}
Xleak_imvt_f__nand3_1_A0B0C0 0 0 0 0 0 vpwr_imvt_f__nand3_1_A0B0C0 vpwr_imvt_f__nand3_1_A0B0C0 leak_imvt_f__nand3_1_A0B0C0 imvt_f__nand3_1
VDD_imvt_f__nand3_1_A0B0C1 vpwr_imvt_f__nand3_1_A0B0C1 0 {vdd}
Xleak_imvt_f__nand3_1_A0B0C1 0 0 vpwr 0 0 vpwr_imvt_f__nand3_1_A0B0C1 vpwr_imvt_f__nand3_1_A0B0C1 leak_imvt_f__nand3_1_A0B0C1 imvt_f__nand3_1
VDD_imvt_f__nand3_1_A0B1C0 vpwr_imvt_f__nand3_1_A0B1C0 0 {vdd}
Xleak_imvt_f__nand3_1_A0B1C0 0 vpwr 0 0 0 vpwr_imvt_f__nand3_1_A0B1C0 vpwr_imvt_f__nand3_1_A0B1C0 leak_imvt_f__nand3_1_A0B1C0 imvt_f__nand3_1
VDD_imvt_f__nand3_1_A0B1C1 vpwr_imvt_f__nand3_1_A0B1C1 0 {vdd}
Xleak_imvt_f__nand3_1_A0B1C1 0 vpwr vpwr 0 0 vpwr_imvt_f__nand3_1_A0B1C1 vpwr_imvt_f__nand3_1_A0B1C1 leak_imvt_f__nand3_1_A0B1C1 imvt_f__nand3_1
VDD_imvt_f__nand3_1_A1B0C0 vpwr_imvt_f__nand3_1_A1B0C0 0 {vdd}
Xleak_imvt_f__nand3_1_A1B0C0 vpwr 0 0 0 0 vpwr_imvt_f__nand3_1_A1B0C0 vpwr_imvt_f__nand3_1_A1B0C0 leak_imvt_f__nand3_1_A1B0C0 imvt_f__nand3_1
VDD_imvt_f__nand3_1_A1B0C1 vpwr_imvt_f__nand3_1_A1B0C1 0 {vdd}
Xleak_imvt_f__nand3_1_A1B0C1 vpwr 0 vpwr 0 0 vpwr_imvt_f__nand3_1_A1B0C1 vpwr_imvt_f__nand3_1_A1B0C1 leak_imvt_f__nand3_1_A1B0C1 imvt_f__nand3_1
VDD_imvt_f__nand3_1_A1B1C0 vpwr_imvt_f__nand3_1_A1B1C0 0 {vdd}
Xleak_imvt_f__nand3_1_A1B1C0 vpwr vpwr 0 0 0 vpwr_imvt_f__nand3_1_A1B1C0 vpwr_imvt_f__nand3_1_A1B1C0 leak_imvt_f__nand3_1_A1B1C0 imvt_f__nand3_1
VDD_imvt_f__nand3_1_A1B1C1 vpwr_imvt_f__nand3_1_A1B1C1 0 {vdd}
Xleak_imvt_f__nand3_1_A1B1C1 vpwr vpwr vpwr 0 0 vpwr_imvt_f__nand3_1_A1B1C1 vpwr_imvt_f__nand3_1_A1B1C1 leak_imvt_f__nand3_1_A1B1C1 imvt_f__nand3_1

VDD_imvt_m__nand3_1_A0B0C0 vpwr_imvt_m__nand3_1_A0B0C0 0 {vdd}
Xleak_imvt_m__nand3_1_A0B0C0 0 0 0 0 0 vpwr_imvt_m__nand3_1_A0B0C0 vpwr_imvt_m__nand3_1_A0B0C0 leak_imvt_m__nand3_1_A0B0C0 imvt_m__nand3_1
VDD_imvt_m__nand3_1_A0B0C1 vpwr_imvt_m__nand3_1_A0B0C1 0 {vdd}
Xleak_imvt_m__nand3_1_A0B0C1 0 0 vpwr 0 0 vpwr_imvt_m__nand3_1_A0B0C1 vpwr_imvt_m__nand3_1_A0B0C1 leak_imvt_m__nand3_1_A0B0C1 imvt_m__nand3_1
VDD_imvt_m__nand3_1_A0B1C0 vpwr_imvt_m__nand3_1_A0B1C0 0 {vdd}
Xleak_imvt_m__nand3_1_A0B1C0 0 vpwr 0 0 0 vpwr_imvt_m__nand3_1_A0B1C0 vpwr_imvt_m__nand3_1_A0B1C0 leak_imvt_m__nand3_1_A0B1C0 imvt_m__nand3_1
VDD_imvt_m__nand3_1_A0B1C1 vpwr_imvt_m__nand3_1_A0B1C1 0 {vdd}
Xleak_imvt_m__nand3_1_A0B1C1 0 vpwr vpwr 0 0 vpwr_imvt_m__nand3_1_A0B1C1 vpwr_imvt_m__nand3_1_A0B1C1 leak_imvt_m__nand3_1_A0B1C1 imvt_m__nand3_1
VDD_imvt_m__nand3_1_A1B0C0 vpwr_imvt_m__nand3_1_A1B0C0 0 {vdd}
Xleak_imvt_m__nand3_1_A1B0C0 vpwr 0 0 0 0 vpwr_imvt_m__nand3_1_A1B0C0 vpwr_imvt_m__nand3_1_A1B0C0 leak_imvt_m__nand3_1_A1B0C0 imvt_m__nand3_1
VDD_imvt_m__nand3_1_A1B0C1 vpwr_imvt_m__nand3_1_A1B0C1 0 {vdd}
Xleak_imvt_m__nand3_1_A1B0C1 vpwr 0 vpwr 0 0 vpwr_imvt_m__nand3_1_A1B0C1 vpwr_imvt_m__nand3_1_A1B0C1 leak_imvt_m__nand3_1_A1B0C1 imvt_m__nand3_1
VDD_imvt_m__nand3_1_A1B1C0 vpwr_imvt_m__nand3_1_A1B1C0 0 {vdd}
Xleak_imvt_m__nand3_1_A1B1C0 vpwr vpwr 0 0 0 vpwr_imvt_m__nand3_1_A1B1C0 vpwr_imvt_m__nand3_1_A1B1C0 leak_imvt_m__nand3_1_A1B1C0 imvt_m__nand3_1
VDD_imvt_m__nand3_1_A1B1C1 vpwr_imvt_m__nand3_1_A1B1C1 0 {vdd}
Xleak_imvt_m__nand3_1_A1B1C1 vpwr vpwr vpwr 0 0 vpwr_imvt_m__nand3_1_A1B1C1 vpwr_imvt_m__nand3_1_A1B1C1 leak_imvt_m__nand3_1_A1B1C1 imvt_m__nand3_1

VDD_imvt_s__nand3_1_A0B0C0 vpwr_imvt_s__nand3_1_A0B0C0 0 {vdd}
Xleak_imvt_s__nand3_1_A0B0C0 0 0 0 0 0 vpwr_imvt_s__nand3_1_A0B0C0 vpwr_imvt_s__nand3_1_A0B0C0 leak_imvt_s__nand3_1_A0B0C0 imvt_s__nand3_1
VDD_imvt_s__nand3_1_A0B0C1 vpwr_imvt_s__nand3_1_A0B0C1 0 {vdd}
Xleak_imvt_s__nand3_1_A0B0C1 0 0 vpwr 0 0 vpwr_imvt_s__nand3_1_A0B0C1 vpwr_imvt_s__nand3_1_A0B0C1 leak_imvt_s__nand3_1_A0B0C1 imvt_s__nand3_1
VDD_imvt_s__nand3_1_A0B1C0 vpwr_imvt_s__nand3_1_A0B1C0 0 {vdd}
Xleak_imvt_s__nand3_1_A0B1C0 0 vpwr 0 0 0 vpwr_imvt_s__nand3_1_A0B1C0 vpwr_imvt_s__nand3_1_A0B1C0 leak_imvt_s__nand3_1_A0B1C0 imvt_s__nand3_1
VDD_imvt_s__nand3_1_A0B1C1 vpwr_imvt_s__nand3_1_A0B1C1 0 {vdd}
Xleak_imvt_s__nand3_1_A0B1C1 0 vpwr vpwr 0 0 vpwr_imvt_s__nand3_1_A0B1C1 vpwr_imvt_s__nand3_1_A0B1C1 leak_imvt_s__nand3_1_A0B1C1 imvt_s__nand3_1
VDD_imvt_s__nand3_1_A1B0C0 vpwr_imvt_s__nand3_1_A1B0C0 0 {vdd}
Xleak_imvt_s__nand3_1_A1B0C0 vpwr 0 0 0 0 vpwr_imvt_s__nand3_1_A1B0C0 vpwr_imvt_s__nand3_1_A1B0C0 leak_imvt_s__nand3_1_A1B0C0 imvt_s__nand3_1
VDD_imvt_s__nand3_1_A1B0C1 vpwr_imvt_s__nand3_1_A1B0C1 0 {vdd}
Xleak_imvt_s__nand3_1_A1B0C1 vpwr 0 vpwr 0 0 vpwr_imvt_s__nand3_1_A1B0C1 vpwr_imvt_s__nand3_1_A1B0C1 leak_imvt_s__nand3_1_A1B0C1 imvt_s__nand3_1
VDD_imvt_s__nand3_1_A1B1C0 vpwr_imvt_s__nand3_1_A1B1C0 0 {vdd}
Xleak_imvt_s__nand3_1_A1B1C0 vpwr vpwr 0 0 0 vpwr_imvt_s__nand3_1_A1B1C0 vpwr_imvt_s__nand3_1_A1B1C0 leak_imvt_s__nand3_1_A1B1C0 imvt_s__nand3_1
VDD_imvt_s__nand3_1_A1B1C1 vpwr_imvt_s__nand3_1_A1B1C1 0 {vdd}
Xleak_imvt_s__nand3_1_A1B1C1 vpwr vpwr vpwr 0 0 vpwr_imvt_s__nand3_1_A1B1C1 vpwr_imvt_s__nand3_1_A1B1C1 leak_imvt_s__nand3_1_A1B1C1 imvt_s__nand3_1

.control
set num_threads=1
setcs functions = ( inv_1 nand3_1 )
setcs cells = ( imvt_f__inv_1 imvt_m__inv_1 imvt_s__inv_1 imvt_f__nand3_1 imvt_m__nand3_1 imvt_s__nand3_1 )
setcs arcs = ( imvt_f__inv_1 A imvt_f__inv_1_A imvt_m__inv_1 A imvt_m__inv_1_A imvt_s__inv_1 A imvt_s__inv_1_A imvt_f__nand3_1 A imvt_f__nand3_1_A_B1C1 imvt_f__nand3_1 B imvt_f__nand3_1_B_A1C1 imvt_f__nand3_1 C imvt_f__nand3_1_C_A1B1 imvt_m__nand3_1 A imvt_m__nand3_1_A_B1C1 imvt_m__nand3_1 B imvt_m__nand3_1_B_A1C1 imvt_m__nand3_1 C imvt_m__nand3_1_C_A1B1 imvt_s__nand3_1 A imvt_s__nand3_1_A_B1C1 imvt_s__nand3_1 B imvt_s__nand3_1_B_A1C1 imvt_s__nand3_1 C imvt_s__nand3_1_C_A1B1 )
setcs vectors = ( imvt_f__inv_1 A0 imvt_f__inv_1 A1 imvt_m__inv_1 A0 imvt_m__inv_1 A1 imvt_s__inv_1 A0 imvt_s__inv_1 A1 imvt_f__nand3_1 A0B0C0 imvt_f__nand3_1 A0B0C1 imvt_f__nand3_1 A0B1C0 imvt_f__nand3_1 A0B1C1 imvt_f__nand3_1 A1B0C0 imvt_f__nand3_1 A1B0C1 imvt_f__nand3_1 A1B1C0 imvt_f__nand3_1 A1B1C1 imvt_m__nand3_1 A0B0C0 imvt_m__nand3_1 A0B0C1 imvt_m__nand3_1 A0B1C0 imvt_m__nand3_1 A0B1C1 imvt_m__nand3_1 A1B0C0 imvt_m__nand3_1 A1B0C1 imvt_m__nand3_1 A1B1C0 imvt_m__nand3_1 A1B1C1 imvt_s__nand3_1 A0B0C0 imvt_s__nand3_1 A0B0C1 imvt_s__nand3_1 A0B1C0 imvt_s__nand3_1 A0B1C1 imvt_s__nand3_1 A1B0C0 imvt_s__nand3_1 A1B0C1 imvt_s__nand3_1 A1B1C0 imvt_s__nand3_1 A1B1C1 )
let half = supply * 0.5

tran 1p 4.2n
setcs transient = $curplot

* INPUT EDGES
let in_rise = -1
let in_fall = -1
meas tran in_rise when v(in)=$&half rise=1
meas tran in_fall when v(in)=$&half fall=1

* WORST ARC
* A failed measure leaves its -1 in place. Each output edge is timed from the input edge just
* before it, so inverting and non-inverting arcs share the loop.
foreach cell $cells
  let worst_$cell = 0
  let failed_$cell = 0
end
let k = 1
while k < $#arcs
  let o = k + 2
  setcs cell = $arcs[$&k]
  setcs output = $arcs[$&o]

  let out_rise = -1
  let out_fall = -1
  meas tran out_rise when v({$output})=$&half rise=1
  meas tran out_fall when v({$output})=$&half fall=1
  if out_rise < in_rise
    let failed_$cell = 1
    echo "error: the output of $output does not rise through half the supply"
  end
  if out_fall < in_rise
    let failed_$cell = 1
    echo "error: the output of $output does not fall through half the supply"
  end

  let rise = out_rise - in_rise
  if out_rise > in_fall
    let rise = out_rise - in_fall
  end
  let fall = out_fall - in_rise
  if out_fall > in_fall
    let fall = out_fall - in_fall
  end
  if rise > worst_$cell
    let worst_$cell = rise
  end
  if fall > worst_$cell
    let worst_$cell = fall
  end

  let k = k + 3
end

* MEAN LEAKAGE
* op opens a plot of its own, so the figures of the transient are read from its plot.
op
foreach cell $cells
  let leakage_$cell = 0
  let count_$cell = 0
end
let k = 1
while k < $#vectors
  let j = k + 1
  setcs cell = $vectors[$&k]
  setcs vector = $vectors[$&j]
  let leakage_$cell = leakage_$cell - supply * i(vdd_{$cell}_$vector)
  let count_$cell = count_$cell + 1
  let k = k + 2
end

* FIGURES
foreach cell $cells
  let failed = {$transient}.failed_$cell
  if failed = 0
    let worst = {$transient}.worst_$cell * 1e12
    echo "{$cell}_worst_ps = $&worst"
  end
  let leakage_$cell = leakage_$cell / count_$cell
  let leakage = leakage_$cell * 1e12
  echo "{$cell}_leak_pw = $&leakage"
end
foreach function $functions
  setcs fast = imvt_f__$function
  setcs mixed = imvt_m__$function
  let ratio = leakage_$mixed / leakage_$fast
  echo "{$function}_leak_ratio = $&ratio"
  let failed = {$transient}.failed_$fast + {$transient}.failed_$mixed
  if failed = 0
    let ratio = {$transient}.worst_$mixed / {$transient}.worst_$fast
    echo "{$function}_delay_ratio = $&ratio"
  end
end
.endc

.end
