v {xschem version=3.4.7 file_version=1.2
*--------------------------------------------------------------------
* ldo_buffer.sch
* Current-buffer compensation with its bias
*--------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {MC2 draws the same bias from DIODE as MC from GATE, so the pair stays balanced. Ib1 into MCB on RX sets the buffer sources near 0.24 V. CX from GATE to BUF adds phase to the inner loop.} -400 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -500 0 1 {name=p1 lab=VOUT}
C {devices/iopin.sym} -600 -470 0 1 {name=p2 lab=GATE}
C {devices/iopin.sym} -600 -440 0 1 {name=p3 lab=DIODE}
C {devices/iopin.sym} -600 -410 0 1 {name=p4 lab=SG}
C {devices/iopin.sym} -600 -380 0 1 {name=p5 lab=NB}
C {devices/iopin.sym} -600 -350 0 1 {name=p6 lab=IB}
C {devices/iopin.sym} -600 -320 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -500 0 0 {name=CC
model=cap_cmim
w=45u
l=45u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -530 0 0 {name=l1 lab=VOUT}
C {devices/lab_pin.sym} 0 -470 0 0 {name=l2 lab=BUF}
C {sg13g2_pr/cap_cmim.sym} 200 -500 0 0 {name=CX
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l34 lab=GATE}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l35 lab=BUF}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MC
l=1u
w=100u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l3 lab=GATE}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l4 lab=IB}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l5 lab=BUF}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MQ
l=1u
w=20u
ng=1
m=16
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l7 lab=BUF}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l8 lab=SG}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MQ0
l=5u
w=70u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l11 lab=BUF}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l12 lab=NB}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -300 0 0 {name=MC2
l=1u
w=100u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l15 lab=DIODE}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l16 lab=IB}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l17 lab=BUF2}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -100 0 0 {name=MQ2
l=1u
w=20u
ng=1
m=16
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l19 lab=BUF2}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l20 lab=SG}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=MQ02
l=5u
w=70u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l23 lab=BUF2}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l24 lab=NB}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 -300 0 0 {name=MCB
l=1u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l28 lab=IB}
C {devices/lab_pin.sym} -280 -270 0 1 {name=l29 lab=XB}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l30 lab=VSS}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l31 lab=IB}
C {sg13g2_pr/rppd.sym} -280 -100 0 0 {name=RX
w=0.5u
l=436.69u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -280 -130 0 0 {name=l32 lab=XB}
C {devices/lab_pin.sym} -280 -70 0 0 {name=l33 lab=VSS}
