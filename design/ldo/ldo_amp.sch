v {xschem version=3.4.7 file_version=1.2
*--------------------------------------------------------------------
* ldo_amp.sch
* Error amplifier with sense and voltage mirrors
*--------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {MV1 and MV2 hold VSNS at VOUT, so MS carries Io/N. MT copies the sensed current into the tail.} -400 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -500 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -600 -470 0 1 {name=p2 lab=VOUT}
C {devices/iopin.sym} -600 -440 0 1 {name=p3 lab=VSNS}
C {devices/iopin.sym} -600 -410 0 1 {name=p4 lab=FB}
C {devices/iopin.sym} -600 -380 0 1 {name=p5 lab=VREF}
C {devices/iopin.sym} -600 -350 0 1 {name=p6 lab=GATE}
C {devices/iopin.sym} -600 -320 0 1 {name=p7 lab=DIODE}
C {devices/iopin.sym} -600 -290 0 1 {name=p8 lab=SG}
C {devices/iopin.sym} -600 -260 0 1 {name=p9 lab=NB}
C {devices/iopin.sym} -600 -230 0 1 {name=p10 lab=VSS}
C {devices/iopin.sym} -600 -200 0 1 {name=p11 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -400 0 1 {name=MA3
l=0.5u
w=61.6u
ng=28
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -220 -430 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -180 -400 0 1 {name=l2 lab=DIODE}
C {devices/lab_pin.sym} -220 -370 0 0 {name=l3 lab=DIODE}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MA4
l=0.5u
w=61.6u
ng=28
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l5 lab=VIN}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l6 lab=DIODE}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l7 lab=GATE}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l8 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -200 0 1 {name=MA1
l=1u
w=200u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -220 -230 0 0 {name=l9 lab=DIODE}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l10 lab=FB}
C {devices/lab_pin.sym} -220 -170 0 0 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MA2
l=1u
w=200u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l13 lab=GATE}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l14 lab=VREF}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l15 lab=TAIL}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 0 0 1 {name=MT0
l=1u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -220 -30 0 0 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} -180 0 0 1 {name=l18 lab=NB}
C {devices/lab_pin.sym} -220 30 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} -220 0 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MT
l=1u
w=20u
ng=1
m=24
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 lab=SG}
C {devices/lab_pin.sym} 20 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 1 {name=MV1
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -430 0 0 {name=l25 lab=VOUT}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l26 lab=MIRROR}
C {devices/lab_pin.sym} 280 -370 0 0 {name=l27 lab=MIRROR}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l28 lab=VOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=MV2
l=0.5u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l29 lab=VSNS}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l30 lab=MIRROR}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l31 lab=SG}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l32 lab=VSNS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 1 {name=MN2
l=1u
w=20u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -230 0 0 {name=l33 lab=MIRROR}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l34 lab=SG}
C {devices/lab_pin.sym} 280 -170 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -200 0 0 {name=MN1
l=1u
w=20u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l37 lab=SG}
C {devices/lab_pin.sym} 480 -200 0 0 {name=l38 lab=SG}
C {devices/lab_pin.sym} 520 -170 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l40 lab=VSS}
