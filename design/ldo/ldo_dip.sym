v {xschem version=3.4.7 file_version=1.2
*--------------------------------------------------------------------
* ldo_dip.sym
* Dip detector adding to the amplifier tail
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
T {@symname} -60 -85 0 0 0.25 0.25 {}
T {@name} -60 85 0 0 0.2 0.2 {}

L 4 -60 -60 60 -60 {}
L 4 -60 80 60 80 {}
L 4 -60 -60 -60 80 {}
L 4 60 -60 60 80 {}

L 4 -80 -40 -60 -40 {}
L 4 80 -40 60 -40 {}
L 4 80 -20 60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}

B 5 -82.5 -42.5 -77.5 -37.5 {name=VIN dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=VOUT dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=TAIL dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=IB dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=NB dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=PB dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}

T {VIN} -55 -46 0 0 0.2 0.2 {}
T {VOUT} 55 -46 0 1 0.2 0.2 {}
T {TAIL} 55 -26 0 1 0.2 0.2 {}
T {IB} -55 -6 0 0 0.2 0.2 {}
T {NB} -55 14 0 0 0.2 0.2 {}
T {PB} -55 34 0 0 0.2 0.2 {}
T {VSS} -55 54 0 0 0.2 0.2 {}
