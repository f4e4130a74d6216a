v {xschem version=3.4.7 file_version=1.2
*--------------------------------------------------------------------
* ldo_boost.sch
* Gate pull-down boost coupled from VOUT
*--------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {A fall of VOUT through CB opens MP2, and MW2 pulls the gate of Mo down. MY0 and MWD are long devices that set a rest current of about a nanoampere.} -400 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -500 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -600 -470 0 1 {name=p2 lab=VOUT}
C {devices/iopin.sym} -600 -440 0 1 {name=p3 lab=GATE}
C {devices/iopin.sym} -600 -410 0 1 {name=p4 lab=DIODE}
C {devices/iopin.sym} -600 -380 0 1 {name=p5 lab=NB}
C {devices/iopin.sym} -600 -350 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -400 0 1 {name=MP1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -220 -430 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -180 -400 0 1 {name=l2 lab=BOOSTIN}
C {devices/lab_pin.sym} -220 -370 0 0 {name=l3 lab=BOOSTIN}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MP2
l=1u
w=2u
ng=1
m=4
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l5 lab=VIN}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l6 lab=BOOSTIN}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l7 lab=BOOSTMID}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l8 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} -400 -400 0 0 {name=CB
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -400 -430 0 0 {name=l9 lab=VOUT}
C {devices/lab_pin.sym} -400 -370 0 0 {name=l10 lab=BOOSTIN}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -200 0 1 {name=MY0
l=50u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -220 -230 0 0 {name=l11 lab=BOOSTIN}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l12 lab=NB}
C {devices/lab_pin.sym} -220 -170 0 0 {name=l13 lab=VSS}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 1 {name=MW1
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -230 0 0 {name=l15 lab=BOOSTMID}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l16 lab=BOOSTMID}
C {devices/lab_pin.sym} -20 -170 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 0 {name=MW2
l=1u
w=2u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l19 lab=GATE}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l20 lab=BOOSTMID}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MWD
l=1.56u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l23 lab=DIODE}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l24 lab=NB}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l26 lab=VSS}
