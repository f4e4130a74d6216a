v {xschem version=3.4.7 file_version=1.2
*--------------------------------------------------------------------
* ldo_clamp.sch
* Gate clamp of Mo at VIN - 3.3 V
*--------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Each diode sits in its own well, tied to its source.} -400 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -500 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -600 -470 0 1 {name=p2 lab=GATE}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MK1
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=K1}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 lab=K1}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -380 0 0 {name=MK2
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l5 lab=K1}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l6 lab=K2}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l7 lab=K2}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l8 lab=K1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -260 0 0 {name=MK3
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -290 0 1 {name=l9 lab=K2}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l10 lab=K3}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l11 lab=K3}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l12 lab=K2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -140 0 0 {name=MK4
l=0.5u
w=20u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l13 lab=K3}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l14 lab=GATE}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l15 lab=GATE}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l16 lab=K3}
