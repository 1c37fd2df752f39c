imvt edge band bench, written by benches/generate.tcl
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
* One instance per arc and side state, with its own ammeter on the switching pin and the cell's
* spec load. Side inputs are tied to the rail that lets the pin through, and the node names
* give their levels. Each instance is listed in arcs below as its cell, its switching pin and
* its output node.
VIN_imvt_f__inv_1_A in imvt_f__inv_1_A_in 0
Ximvt_f__inv_1_A imvt_f__inv_1_A_in 0 0 vpwr vpwr imvt_f__inv_1_A imvt_f__inv_1
Cimvt_f__inv_1_A imvt_f__inv_1_A 0 10f

VIN_imvt_m__inv_1_A in imvt_m__inv_1_A_in 0
Ximvt_m__inv_1_A imvt_m__inv_1_A_in 0 0 vpwr vpwr imvt_m__inv_1_A imvt_m__inv_1
Cimvt_m__inv_1_A imvt_m__inv_1_A 0 10f

VIN_imvt_s__inv_1_A in imvt_s__inv_1_A_in 0
Ximvt_s__inv_1_A imvt_s__inv_1_A_in 0 0 vpwr vpwr imvt_s__inv_1_A imvt_s__inv_1
Cimvt_s__inv_1_A imvt_s__inv_1_A 0 10f

VIN_imvt_f__nand3_1_A_B1C1 in imvt_f__nand3_1_A_B1C1_in 0
Ximvt_f__nand3_1_A_B1C1 imvt_f__nand3_1_A_B1C1_in vpwr vpwr 0 0 vpwr vpwr imvt_f__nand3_1_A_B1C1 imvt_f__nand3_1
Cimvt_f__nand3_1_A_B1C1 imvt_f__nand3_1_A_B1C1 0 10f
VIN_imvt_f__nand3_1_B_A1C1 in imvt_f__nand3_1_B_A1C1_in 0
Ximvt_f__nand3_1_B_A1C1 vpwr imvt_f__nand3_1_B_A1C1_in vpwr 0 0 vpwr vpwr imvt_f__nand3_1_B_A1C1 imvt_f__nand3_1
Cimvt_f__nand3_1_B_A1C1 imvt_f__nand3_1_B_A1C1 0 10f
VIN_imvt_f__nand3_1_C_A1B1 in imvt_f__nand3_1_C_A1B1_in 0
Ximvt_f__nand3_1_C_A1B1 vpwr vpwr imvt_f__nand3_1_C_A1B1_in 0 0 vpwr vpwr imvt_f__nand3_1_C_A1B1 imvt_f__nand3_1
Cimvt_f__nand3_1_C_A1B1 imvt_f__nand3_1_C_A1B1 0 10f

VIN_imvt_m__nand3_1_A_B1C1 in imvt_m__nand3_1_A_B1C1_in 0
Ximvt_m__nand3_1_A_B1C1 imvt_m__nand3_1_A_B1C1_in vpwr vpwr 0 0 vpwr vpwr imvt_m__nand3_1_A_B1C1 imvt_m__nand3_1
Cimvt_m__nand3_1_A_B1C1 imvt_m__nand3_1_A_B1C1 0 10f
VIN_imvt_m__nand3_1_B_A1C1 in imvt_m__nand3_1_B_A1C1_in 0
Ximvt_m__nand3_1_B_A1C1 vpwr imvt_m__nand3_1_B_A1C1_in vpwr 0 0 vpwr vpwr imvt_m__nand3_1_B_A1C1 imvt_m__nand3_1
Cimvt_m__nand3_1_B_A1C1 imvt_m__nand3_1_B_A1C1 0 10f
VIN_imvt_m__nand3_1_C_A1B1 in imvt_m__nand3_1_C_A1B1_in 0
Ximvt_m__nand3_1_C_A1B1 vpwr vpwr imvt_m__nand3_1_C_A1B1_in 0 0 vpwr vpwr imvt_m__nand3_1_C_A1B1 imvt_m__nand3_1
Cimvt_m__nand3_1_C_A1B1 imvt_m__nand3_1_C_A1B1 0 10f

VIN_imvt_s__nand3_1_A_B1C1 in imvt_s__nand3_1_A_B1C1_in 0
Ximvt_s__nand3_1_A_B1C1 imvt_s__nand3_1_A_B1C1_in vpwr vpwr 0 0 vpwr vpwr imvt_s__nand3_1_A_B1C1 imvt_s__nand3_1
Cimvt_s__nand3_1_A_B1C1 imvt_s__nand3_1_A_B1C1 0 10f
VIN_imvt_s__nand3_1_B_A1C1 in imvt_s__nand3_1_B_A1C1_in 0
Ximvt_s__nand3_1_B_A1C1 vpwr imvt_s__nand3_1_B_A1C1_in vpwr 0 0 vpwr vpwr imvt_s__nand3_1_B_A1C1 imvt_s__nand3_1
Cimvt_s__nand3_1_B_A1C1 imvt_s__nand3_1_B_A1C1 0 10f
VIN_imvt_s__nand3_1_C_A1B1 in imvt_s__nand3_1_C_A1B1_in 0
Ximvt_s__nand3_1_C_A1B1 vpwr vpwr imvt_s__nand3_1_C_A1B1_in 0 0 vpwr vpwr imvt_s__nand3_1_C_A1B1 imvt_s__nand3_1
Cimvt_s__nand3_1_C_A1B1 imvt_s__nand3_1_C_A1B1 0 10f

.control
set num_threads=1
setcs cells = ( imvt_f__inv_1 imvt_m__inv_1 imvt_s__inv_1 imvt_f__nand3_1 imvt_m__nand3_1 imvt_s__nand3_1 )
setcs arcs = ( imvt_f__inv_1 A imvt_f__inv_1_A imvt_m__inv_1 A imvt_m__inv_1_A imvt_s__inv_1 A imvt_s__inv_1_A imvt_f__nand3_1 A imvt_f__nand3_1_A_B1C1 imvt_f__nand3_1 B imvt_f__nand3_1_B_A1C1 imvt_f__nand3_1 C imvt_f__nand3_1_C_A1B1 imvt_m__nand3_1 A imvt_m__nand3_1_A_B1C1 imvt_m__nand3_1 B imvt_m__nand3_1_B_A1C1 imvt_m__nand3_1 C imvt_m__nand3_1_C_A1B1 imvt_s__nand3_1 A imvt_s__nand3_1_A_B1C1 imvt_s__nand3_1 B imvt_s__nand3_1_B_A1C1 imvt_s__nand3_1 C imvt_s__nand3_1_C_A1B1 )
let half = supply * 0.5

tran 1p 4.2n

* INPUT EDGES
let in_rise = -1
let in_fall = -1
meas tran in_rise when v(in)=$&half rise=1
meas tran in_fall when v(in)=$&half fall=1

* STARTING VALUES
foreach cell $cells
  let failed_$cell = 0
  let rise_$cell = 0
  let fall_$cell = 0
  let band_$cell = 0
end
let k = 1
while k < $#arcs
  let p = k + 1
  setcs key = $arcs[$&k]_$arcs[$&p]
  let rise_$key = 0
  let fall_$key = 0
  let capacitance_$key = 0
  let printed_$key = 0
  let k = k + 3
end

* WORST OVER SIDE STATES
* A failed measure leaves its -1 in place. Each output edge is timed from the input edge just
* before it, so inverting and non-inverting arcs share the loop.
let k = 1
while k < $#arcs
  let p = k + 1
  let o = k + 2
  setcs cell = $arcs[$&k]
  setcs key = {$cell}_$arcs[$&p]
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
  if rise > rise_$key
    let rise_$key = rise
  end
  if fall > fall_$key
    let fall_$key = fall
  end

  * Charge over swing, rise and fall averaged
  meas tran charge_rise integ i(vin_{$output}) from=0.1n to=2.1n
  meas tran charge_fall integ i(vin_{$output}) from=2.1n to=4.2n
  let capacitance = (charge_rise - charge_fall) / (2 * supply)
  if capacitance > capacitance_$key
    let capacitance_$key = capacitance
  end

  let k = k + 3
end

* WORST OVER ARCS
let k = 1
while k < $#arcs
  let p = k + 1
  setcs cell = $arcs[$&k]
  setcs key = {$cell}_$arcs[$&p]
  let worst = rise_$key
  if fall_$key > worst
    let worst = fall_$key
  end
  if worst > 0
    let band = 100 * abs(rise_$key - fall_$key) / worst
    if band > band_$cell
      let band_$cell = band
    end
  end
  if rise_$key > rise_$cell
    let rise_$cell = rise_$key
  end
  if fall_$key > fall_$cell
    let fall_$cell = fall_$key
  end
  if printed_$key = 0
    let capacitance = capacitance_$key * 1e15
    echo "{$key}_cap_ff = $&capacitance"
    let printed_$key = 1
  end
  let k = k + 3
end

* FIGURES
* The band is the worst of the arcs' bands, while rise and fall are the worst over all arcs.
foreach cell $cells
  if failed_$cell = 0
    let rise = rise_$cell * 1e12
    let fall = fall_$cell * 1e12
    let band = band_$cell
    echo "{$cell}_rise_ps = $&rise"
    echo "{$cell}_fall_ps = $&fall"
    echo "{$cell}_band_pct = $&band"
  end
end
.endc

.end
