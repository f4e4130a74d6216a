v {xschem version=3.4.7 file_version=1.2
*--------------------------------------------------------------------
* ldo_dip.sch
* Dip detector adding to the amplifier tail
*--------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {A fall of VOUT through CD raises the current of the common-gate MDC above the load MDL. MDD and its copy MDO pass the excess to DIPM, past the bleeder MDB, and MDT adds ten times it to the tail. MDR resets DIPM when DIPS rises. CIB holds the buffer gate IB against the coupling through CD and MDC.} -400 -820 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -700 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -600 -670 0 1 {name=p2 lab=VOUT}
C {devices/iopin.sym} -600 -640 0 1 {name=p3 lab=TAIL}
C {devices/iopin.sym} -600 -610 0 1 {name=p4 lab=IB}
C {devices/iopin.sym} -600 -580 0 1 {name=p5 lab=NB}
C {devices/iopin.sym} -600 -550 0 1 {name=p6 lab=PB}
C {devices/iopin.sym} -600 -520 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 -200 0 1 {name=MDS
l=5u
w=10.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -220 -230 0 0 {name=l1 lab=DIPS}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l2 lab=NB}
C {devices/lab_pin.sym} -220 -170 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MDC
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=DIPD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=IB}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=DIPS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -400 0 1 {name=MDL
l=4u
w=2.7u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -220 -430 0 0 {name=l9 lab=VIN}
C {devices/lab_pin.sym} -180 -400 0 1 {name=l10 lab=PB}
C {devices/lab_pin.sym} -220 -370 0 0 {name=l11 lab=DIPD}
C {devices/lab_pin.sym} -220 -400 0 0 {name=l12 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MDD
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l13 lab=VIN}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l14 lab=DIPD}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l15 lab=DIPD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l16 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -600 0 1 {name=MDM
l=4u
w=160u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -630 0 0 {name=l17 lab=VIN}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l18 lab=PB}
C {devices/lab_pin.sym} 180 -570 0 0 {name=l19 lab=DIPL}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l20 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -400 0 1 {name=MDO
l=0.5u
w=0.5u
ng=1
m=12
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -430 0 0 {name=l21 lab=DIPL}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l22 lab=DIPD}
C {devices/lab_pin.sym} 180 -370 0 0 {name=l23 lab=DIPP}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l24 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=MDK
l=0.5u
w=6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l25 lab=DIPP}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l27 lab=DIPM}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l28 lab=VIN}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -200 0 1 {name=MDB
l=1u
w=30u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -230 0 0 {name=l29 lab=DIPM}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l30 lab=NB}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -200 0 0 {name=MDR
l=1u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l33 lab=DIPM}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l34 lab=DIPS}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 1 {name=MDW
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -30 0 0 {name=l37 lab=DIPM}
C {devices/lab_pin.sym} 220 0 0 1 {name=l38 lab=DIPM}
C {devices/lab_pin.sym} 180 30 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MDT
l=1u
w=1u
ng=1
m=10
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l41 lab=TAIL}
C {devices/lab_pin.sym} 380 0 0 0 {name=l42 lab=DIPM}
C {devices/lab_pin.sym} 420 30 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -600 0 0 {name=MDP
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -630 0 1 {name=l49 lab=VIN}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l50 lab=PB}
C {devices/lab_pin.sym} 420 -570 0 1 {name=l51 lab=DIPP}
C {devices/lab_pin.sym} 420 -600 0 1 {name=l52 lab=VIN}
C {sg13g2_pr/cap_cmim.sym} -400 -200 0 0 {name=CD
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -400 -230 0 0 {name=l45 lab=VOUT}
C {devices/lab_pin.sym} -400 -170 0 0 {name=l46 lab=DIPS}
C {sg13g2_pr/cap_cmim.sym} -400 0 0 0 {name=CIB
model=cap_cmim
w=25u
l=25u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l53 lab=IB}
C {devices/lab_pin.sym} -400 30 0 0 {name=l54 lab=VSS}
