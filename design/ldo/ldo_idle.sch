v {xschem version=3.4.7 file_version=1.2
*--------------------------------------------------------------------
* ldo_idle.sch
* No-load balance: load sources and minimum load
*--------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {MCR and MQR copy MC and its fixed sink into the diode MFD, and MF3 and MF4 feed most of that fixed share into DIODE and GATE, so MA3 and MA4 carry only the share that follows the load. MBL holds a minimum load of a few Ib1 on VOUT.} -400 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -500 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -600 -470 0 1 {name=p2 lab=VOUT}
C {devices/iopin.sym} -600 -440 0 1 {name=p3 lab=GATE}
C {devices/iopin.sym} -600 -410 0 1 {name=p4 lab=DIODE}
C {devices/iopin.sym} -600 -380 0 1 {name=p5 lab=IB}
C {devices/iopin.sym} -600 -350 0 1 {name=p6 lab=NB}
C {devices/iopin.sym} -600 -320 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -500 0 0 {name=MF3
l=5u
w=90u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l2 lab=PF}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l3 lab=DIODE}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l4 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -500 0 0 {name=MF4
l=5u
w=90u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l5 lab=VIN}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l6 lab=PF}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l7 lab=GATE}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l8 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MBL
l=1u
w=160u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l9 lab=VOUT}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l10 lab=NB}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -500 0 0 {name=MFD
l=5u
w=25u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -530 0 1 {name=l13 lab=VIN}
C {devices/lab_pin.sym} 380 -500 0 0 {name=l14 lab=PF}
C {devices/lab_pin.sym} 420 -470 0 1 {name=l15 lab=PF}
C {devices/lab_pin.sym} 420 -500 0 1 {name=l16 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -380 0 0 {name=MCR
l=1u
w=25u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -410 0 1 {name=l17 lab=PF}
C {devices/lab_pin.sym} 380 -380 0 0 {name=l18 lab=IB}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l19 lab=BUFR}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -260 0 0 {name=MQR
l=5u
w=17.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -290 0 1 {name=l21 lab=BUFR}
C {devices/lab_pin.sym} 380 -260 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 -260 0 1 {name=l24 lab=VSS}
