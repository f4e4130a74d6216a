v {xschem version=3.4.7 file_version=1.2
*--------------------------------------------------------------------
* amp.sch
* Test cell of welt apply. The name=M9 w=1u here is no instance.
*--------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {name=M8 w=5u is text, not an instance} -200 -300 0 0 0.3 0.3 {}
N 0 -30 0 -60 {lab=VIN}
C {devices/iopin.sym} -300 -200 0 1 {name=p1 lab=VIN}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1
l=0.45u
w=2200u
ng=1000
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l = 1u w="10u" ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=R1
w=0.5e-6
l=0.96e-6
model=rhigh
body=sub!
spiceprefix=X
b=0
m=1
info="note w=1u \\"l=2u\\" \{b=3\}"
}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1
model=cap_cmim
w=7.0e-6
l=7.0e-6
m=1
spiceprefix=X}
C {sg13g2_pr/ntap1.sym} 800 0 0 0 {name=R2
model=ntap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
C {devices/lab_pin.sym} 0 -60 0 0 {name=l1 sig_type=std_logic lab=VIN}
C {marker.sym} 0 200 0 0 {name=x9 embed=true}
[
v {xschem version=3.4.7 file_version=1.2}
K {type=primitive
format="@name"
template="name=x9"
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 w=1u}
]
