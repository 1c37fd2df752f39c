imvt inv_1 pre-layout sizing bench

* CORNER
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 25

* THRESHOLD ASSIGNMENTS
* One subcircuit per (nfet, pfet) pair, named by the nfet (l nfet_01v8_lvt, n nfet_01v8,
* s special_nfet_01v8) and then the pfet (n pfet_01v8, h pfet_01v8_hvt). Each finger is its own
* device with nf=1, as Magic extracts it, and carries the diffusion estimates of the kit's xschem
* symbols for a single finger.
.subckt inv_ln A Y VPWR VGND n_width=0.42 n_fingers=1 p_width=0.42 p_fingers=1
XN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w={n_width} l=0.15 nf=1 ad={n_width*0.29} as={n_width*0.29}
+ pd={2*(n_width+0.29)} ps={2*(n_width+0.29)} nrd={0.29/n_width} nrs={0.29/n_width} m={n_fingers}
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w={p_width} l=0.15 nf=1 ad={p_width*0.29} as={p_width*0.29}
+ pd={2*(p_width+0.29)} ps={2*(p_width+0.29)} nrd={0.29/p_width} nrs={0.29/p_width} m={p_fingers}
.ends

.subckt inv_nh A Y VPWR VGND n_width=0.42 n_fingers=1 p_width=0.42 p_fingers=1
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w={n_width} l=0.15 nf=1 ad={n_width*0.29} as={n_width*0.29}
+ pd={2*(n_width+0.29)} ps={2*(n_width+0.29)} nrd={0.29/n_width} nrs={0.29/n_width} m={n_fingers}
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={p_width} l=0.15 nf=1 ad={p_width*0.29} as={p_width*0.29}
+ pd={2*(p_width+0.29)} ps={2*(p_width+0.29)} nrd={0.29/p_width} nrs={0.29/p_width} m={p_fingers}
.ends

.subckt inv_sh A Y VPWR VGND n_width=0.42 n_fingers=1 p_width=0.42 p_fingers=1
XN Y A VGND VGND sky130_fd_pr__special_nfet_01v8 w={n_width} l=0.15 nf=1 ad={n_width*0.29} as={n_width*0.29}
+ pd={2*(n_width+0.29)} ps={2*(n_width+0.29)} nrd={0.29/n_width} nrs={0.29/n_width} m={n_fingers}
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={p_width} l=0.15 nf=1 ad={p_width*0.29} as={p_width*0.29}
+ pd={2*(p_width+0.29)} ps={2*(p_width+0.29)} nrd={0.29/p_width} nrs={0.29/p_width} m={p_fingers}
.ends

.subckt inv_lh A Y VPWR VGND n_width=0.42 n_fingers=1 p_width=0.42 p_fingers=1
XN Y A VGND VGND sky130_fd_pr__nfet_01v8_lvt w={n_width} l=0.15 nf=1 ad={n_width*0.29} as={n_width*0.29}
+ pd={2*(n_width+0.29)} ps={2*(n_width+0.29)} nrd={0.29/n_width} nrs={0.29/n_width} m={n_fingers}
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={p_width} l=0.15 nf=1 ad={p_width*0.29} as={p_width*0.29}
+ pd={2*(p_width+0.29)} ps={2*(p_width+0.29)} nrd={0.29/p_width} nrs={0.29/p_width} m={p_fingers}
.ends

.subckt inv_nn A Y VPWR VGND n_width=0.42 n_fingers=1 p_width=0.42 p_fingers=1
XN Y A VGND VGND sky130_fd_pr__nfet_01v8 w={n_width} l=0.15 nf=1 ad={n_width*0.29} as={n_width*0.29}
+ pd={2*(n_width+0.29)} ps={2*(n_width+0.29)} nrd={0.29/n_width} nrs={0.29/n_width} m={n_fingers}
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w={p_width} l=0.15 nf=1 ad={p_width*0.29} as={p_width*0.29}
+ pd={2*(p_width+0.29)} ps={2*(p_width+0.29)} nrd={0.29/p_width} nrs={0.29/p_width} m={p_fingers}
.ends

.subckt inv_sn A Y VPWR VGND n_width=0.42 n_fingers=1 p_width=0.42 p_fingers=1
XN Y A VGND VGND sky130_fd_pr__special_nfet_01v8 w={n_width} l=0.15 nf=1 ad={n_width*0.29} as={n_width*0.29}
+ pd={2*(n_width+0.29)} ps={2*(n_width+0.29)} nrd={0.29/n_width} nrs={0.29/n_width} m={n_fingers}
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w={p_width} l=0.15 nf=1 ad={p_width*0.29} as={p_width*0.29}
+ pd={2*(p_width+0.29)} ps={2*(p_width+0.29)} nrd={0.29/p_width} nrs={0.29/p_width} m={p_fingers}
.ends

* STIMULUS
* A straight ramp of 0.1 ns from 20 to 80 % spans 0.1 / 0.6 ns from rail to rail.
.param ramp={0.1n/0.6}
VA A 0 PWL(0 0 0.2n 0 {0.2n+ramp} {supply} 1.5n {supply} {1.5n+ramp} 0)
.csparam vsup={supply}

* CANDIDATES
* Every candidate has its own supply and a 10 fF load, so one transient serves all of them. The
* sizing driver replaces this block, and the corner block above, for each of its runs.
.csparam candidates=3
X1 A Y1 S1 0 inv_ln n_width=0.42 n_fingers=1 p_width=0.615 p_fingers=2
C1 Y1 0 10f
VDD1 S1 0 {supply}
X2 A Y2 S2 0 inv_nh n_width=0.42 n_fingers=1 p_width=0.48 p_fingers=3
C2 Y2 0 10f
VDD2 S2 0 {supply}
X3 A Y3 S3 0 inv_sh n_width=0.36 n_fingers=1 p_width=0.48 p_fingers=3
C3 Y3 0 10f
VDD3 S3 0 {supply}
* END CANDIDATES

.control
set num_threads=1
let half = vsup / 2

* DELAYS
* A failed measure leaves the -1 in place, which the driver rejects. The 5 ps step only bounds
* the largest time step. tests/sizing_cross.test runs the fast inverter again with a 1 ps step
* and holds the delays written from this deck to within 2%.
tran 5p 3n
let k = 1
while k <= candidates
  let fall = -1
  let rise = -1
  meas tran fall trig v(a) val=$&half rise=1 targ v(y$&k) val=$&half fall=1
  meas tran rise trig v(a) val=$&half fall=1 targ v(y$&k) val=$&half rise=1
  echo delay $&k $&rise $&fall
  let k = k + 1
end

* LEAKAGE
dc va 0 $&vsup $&vsup
let k = 1
while k <= candidates
  let supplied = -i(vdd$&k)
  let low = supplied[0]
  let high = supplied[1]
  echo leakage $&k $&low $&high
  let k = k + 1
end
.endc

.end
