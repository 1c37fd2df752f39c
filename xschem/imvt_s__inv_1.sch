v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -20 -120 -60 -120 {lab=A}
N -20 120 -60 120 {lab=A}
N 180 -120 140 -120 {lab=A}
N 20 -120 60 -120 {lab=VPB}
N 20 -150 20 -180 {lab=VPWR}
N 20 -90 20 -60 {lab=Y}
N 20 120 60 120 {lab=VNB}
N 20 150 20 180 {lab=VGND}
N 20 90 20 60 {lab=Y}
N 220 -120 260 -120 {lab=VPB}
N 220 -150 220 -180 {lab=VPWR}
N 220 -90 220 -60 {lab=Y}
N 380 -120 340 -120 {lab=A}
N 420 -120 460 -120 {lab=VPB}
N 420 -150 420 -180 {lab=VPWR}
N 420 -90 420 -60 {lab=Y}
C {devices/ipin.sym} -400 -100 0 0 {name=p1 lab=A}
C {devices/iopin.sym} -400 -60 0 0 {name=p2 lab=VGND}
C {devices/iopin.sym} -400 -20 0 0 {name=p3 lab=VNB}
C {devices/iopin.sym} -400 20 0 0 {name=p4 lab=VPB}
C {devices/iopin.sym} -400 60 0 0 {name=p5 lab=VPWR}
C {devices/opin.sym} 400 0 0 0 {name=p6 lab=Y}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -120 0 0 {name=MP1
W=0.44
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} -60 -120 0 0 {name=l1 lab=A}
C {devices/lab_pin.sym} 20 -180 3 0 {name=l2 lab=VPWR}
C {devices/lab_pin.sym} 20 -60 1 0 {name=l3 lab=Y}
C {devices/lab_pin.sym} 60 -120 2 0 {name=l4 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -120 0 0 {name=MP2
W=0.44
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -120 0 0 {name=l5 lab=A}
C {devices/lab_pin.sym} 220 -180 3 0 {name=l6 lab=VPWR}
C {devices/lab_pin.sym} 220 -60 1 0 {name=l7 lab=Y}
C {devices/lab_pin.sym} 260 -120 2 0 {name=l8 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -120 0 0 {name=MP3
W=0.44
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -120 0 0 {name=l13 lab=A}
C {devices/lab_pin.sym} 420 -180 3 0 {name=l14 lab=VPWR}
C {devices/lab_pin.sym} 420 -60 1 0 {name=l15 lab=Y}
C {devices/lab_pin.sym} 460 -120 2 0 {name=l16 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN1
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -60 120 0 0 {name=l9 lab=A}
C {devices/lab_pin.sym} 20 60 3 0 {name=l10 lab=Y}
C {devices/lab_pin.sym} 20 180 1 0 {name=l11 lab=VGND}
C {devices/lab_pin.sym} 60 120 2 0 {name=l12 lab=VNB}
