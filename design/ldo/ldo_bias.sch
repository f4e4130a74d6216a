v {xschem version=3.4.7 file_version=1.2
*--------------------------------------------------------------------
* ldo_bias.sch
* Minimum bias Ib1 with its start-up
*--------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Ib1 = (VGS(MB1) - VGS(MB2)) / R(RB), with MB2 made of eight units of MB1. MSU1 and MSU3 start the loop, and MSU2 releases them once NB rises.} -400 -420 0 0 0.3 0.3 {}
C {devices/iopin.sym} -560 -300 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -560 -260 0 1 {name=p2 lab=NB}
C {devices/iopin.sym} -560 -220 0 1 {name=p3 lab=IB}
C {devices/iopin.sym} -560 -180 0 1 {name=p4 lab=VSS}
C {devices/iopin.sym} -560 -140 0 1 {name=p5 lab=PB}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -300 0 1 {name=MB3
l=4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -220 -330 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l2 lab=PB}
C {devices/lab_pin.sym} -220 -270 0 0 {name=l3 lab=PB}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MB4
l=4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 lab=VIN}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 lab=PB}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 lab=NB}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MB5
l=4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l9 lab=VIN}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l10 lab=PB}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l11 lab=IB}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l12 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -100 0 1 {name=MB2
l=1u
w=20u
ng=1
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -220 -130 0 0 {name=l13 lab=PB}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l14 lab=NB}
C {devices/lab_pin.sym} -220 -70 0 0 {name=l15 lab=NR}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MB1
l=1u
w=20u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l17 lab=NB}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l18 lab=NB}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/rppd.sym} -300 -100 0 0 {name=RB
w=0.5u
l=121u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l21 lab=NR}
C {devices/lab_pin.sym} -300 -70 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MSU1
l=100u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l23 lab=VIN}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l24 lab=NB}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l25 lab=SU}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l26 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MSU2
l=1u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l27 lab=SU}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l28 lab=NB}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MSU3
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l31 lab=PB}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l32 lab=SU}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l33 lab=NB}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l34 lab=VSS}
