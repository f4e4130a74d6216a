v {xschem version=3.4.7 file_version=1.2
*--------------------------------------------------------------------
* ldo_pass.sym
* Symbol of the LDO pass and sense devices
*--------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {@symname} -40 -85 0 0 0.25 0.25 {}
T {@name} -40 65 0 0 0.2 0.2 {}

L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}

L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 100 -40 80 -40 {}
L 4 100 0 80 0 {}
L 4 -100 40 -80 40 {}

B 5 -102.5 -42.5 -97.5 -37.5 {name=VIN dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=VG dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=VOUT dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=VSNS dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}

T {VIN} -75 -46 0 0 0.2 0.2 {}
T {VG} -75 -6 0 0 0.2 0.2 {}
T {VOUT} 75 -46 0 1 0.2 0.2 {}
T {VSNS} 75 -6 0 1 0.2 0.2 {}
T {VSS} -75 34 0 0 0.2 0.2 {}
