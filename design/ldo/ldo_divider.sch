v {xschem version=3.4.7 file_version=1.2
*--------------------------------------------------------------------
* ldo_divider.sch
* Feedback divider with feed-forward capacitor
*--------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {CFF puts a zero on the pole of FB, which is about RT || RBOT against the pair's gate.} -400 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -500 0 1 {name=p1 lab=SENSE}
C {devices/iopin.sym} -600 -470 0 1 {name=p2 lab=FB}
C {devices/iopin.sym} -600 -440 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/rhigh.sym} 0 -400 0 0 {name=RT
w=0.5u
l=58.7u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l1 lab=SENSE}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l2 lab=FB}
C {sg13g2_pr/rhigh.sym} 0 -250 0 0 {name=RBOT
w=0.5u
l=261.3u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -280 0 0 {name=l3 lab=FB}
C {devices/lab_pin.sym} 0 -220 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -400 0 0 {name=CFF
model=cap_cmim
w=15u
l=15u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l5 lab=SENSE}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l6 lab=FB}
