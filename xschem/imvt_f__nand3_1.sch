v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -120 -60 -120 {lab=A}
N 20 -120 60 -120 {lab=VPB}
N 20 -150 20 -180 {lab=VPWR}
N 20 -90 20 -60 {lab=Y}
N 180 -120 140 -120 {lab=B}
N 220 -120 260 -120 {lab=VPB}
N 220 -150 220 -180 {lab=VPWR}
N 220 -90 220 -60 {lab=Y}
N 380 -120 340 -120 {lab=C}
N 420 -120 460 -120 {lab=VPB}
N 420 -150 420 -180 {lab=VPWR}
N 420 -90 420 -60 {lab=Y}
N -20 120 -60 120 {lab=A}
N 20 120 60 120 {lab=VNB}
N 20 90 20 60 {lab=Y}
N 20 150 20 180 {lab=inner1}
N -20 280 -60 280 {lab=B}
N 20 280 60 280 {lab=VNB}
N 20 250 20 220 {lab=inner1}
N 20 310 20 340 {lab=inner2}
N -20 440 -60 440 {lab=C}
N 20 440 60 440 {lab=VNB}
N 20 410 20 380 {lab=inner2}
N 20 470 20 500 {lab=VGND}
C {devices/ipin.sym} -400 -140 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -100 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 -60 0 0 {name=p3 lab=C}
C {devices/iopin.sym} -400 -20 0 0 {name=p4 lab=VGND}
C {devices/iopin.sym} -400 20 0 0 {name=p5 lab=VNB}
C {devices/iopin.sym} -400 60 0 0 {name=p6 lab=VPB}
C {devices/iopin.sym} -400 100 0 0 {name=p7 lab=VPWR}
C {devices/opin.sym} 400 0 0 0 {name=p8 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=MP1
W=0.58
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -60 -120 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 20 -180 3 0 {name=l2 lab=VPWR}
C {devices/lab_pin.sym} 20 -60 1 0 {name=l3 lab=Y}
C {devices/lab_pin.sym} 60 -120 2 0 {name=l4 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=MP2
W=0.58
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -120 0 0 {name=l5 lab=B}
C {devices/lab_pin.sym} 220 -180 3 0 {name=l6 lab=VPWR}
C {devices/lab_pin.sym} 220 -60 1 0 {name=l7 lab=Y}
C {devices/lab_pin.sym} 260 -120 2 0 {name=l8 lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 400 -120 0 0 {name=MP3
W=0.58
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -120 0 0 {name=l9 lab=C}
C {devices/lab_pin.sym} 420 -180 3 0 {name=l10 lab=VPWR}
C {devices/lab_pin.sym} 420 -60 1 0 {name=l11 lab=Y}
C {devices/lab_pin.sym} 460 -120 2 0 {name=l12 lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 120 0 0 {name=MN1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -60 120 0 0 {name=l13 lab=A}
C {devices/lab_pin.sym} 20 60 3 0 {name=l14 lab=Y}
C {devices/lab_pin.sym} 20 180 1 0 {name=l15 lab=inner1}
C {devices/lab_pin.sym} 60 120 2 0 {name=l16 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 280 0 0 {name=MN2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -60 280 0 0 {name=l17 lab=B}
C {devices/lab_pin.sym} 20 220 3 0 {name=l18 lab=inner1}
C {devices/lab_pin.sym} 20 340 1 0 {name=l19 lab=inner2}
C {devices/lab_pin.sym} 60 280 2 0 {name=l20 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=MN3
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} -60 440 0 0 {name=l21 lab=C}
C {devices/lab_pin.sym} 20 380 3 0 {name=l22 lab=inner2}
C {devices/lab_pin.sym} 20 500 1 0 {name=l23 lab=VGND}
C {devices/lab_pin.sym} 60 440 2 0 {name=l24 lab=VNB}
