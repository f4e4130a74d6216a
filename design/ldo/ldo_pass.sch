v {xschem version=3.4.7 file_version=1.2
*--------------------------------------------------------------------
* ldo_pass.sch
* LDO pass device and current-sense replica
*--------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {VSS is the substrate ring of the layout and has no device connection here.} -260 180 0 0 0.3 0.3 {}
N -100 -130 -100 -80 {lab=VIN}
N -260 -80 -220 -80 {lab=VIN}
N -220 -80 -100 -80 {lab=VIN}
N -100 -80 20 -80 {lab=VIN}
N 20 -80 60 -80 {lab=VIN}
N -220 -80 -220 -30 {lab=VIN}
N 20 -80 20 -30 {lab=VIN}
N -260 -80 -260 0 {lab=VIN}
N -260 0 -220 0 {lab=VIN}
N 60 -80 60 0 {lab=VIN}
N 20 0 60 0 {lab=VIN}
N -180 0 -100 0 {lab=VG}
N -100 0 -20 0 {lab=VG}
N -100 0 -100 100 {lab=VG}
N 20 30 20 100 {lab=VOUT}
N -220 30 -220 100 {lab=VSNS}
C {devices/iopin.sym} -100 -130 3 0 {name=p1 lab=VIN}
C {devices/ipin.sym} -100 100 3 0 {name=p2 lab=VG}
C {devices/iopin.sym} 20 100 1 0 {name=p3 lab=VOUT}
C {devices/iopin.sym} -220 100 1 0 {name=p4 lab=VSNS}
C {devices/iopin.sym} 140 100 1 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=0.5u
w=3080u
ng=1400
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 0 0 1 {name=M2
l=0.5u
w=17.6u
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X
}
