v {xschem version=3.4.7 file_version=1.2
*--------------------------------------------------------------------
* ldo_idle.sym
* No-load balance: load sources and minimum load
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

L 4 -40 -60 40 -60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 40 -60 40 60 {}

L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 60 -40 40 -40 {}
L 4 60 -20 40 -20 {}

B 5 -62.5 -42.5 -57.5 -37.5 {name=VIN dir=inout}
B 5 57.5 -42.5 62.5 -37.5 {name=VOUT dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=GATE dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=DIODE dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=IB dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=NB dir=inout}
B 5 -62.5 37.5 -57.5 42.5 {name=VSS dir=inout}

T {VIN} -35 -46 0 0 0.2 0.2 {}
T {VOUT} 35 -46 0 1 0.2 0.2 {}
T {GATE} 35 -26 0 1 0.2 0.2 {}
T {DIODE} -35 -26 0 0 0.2 0.2 {}
T {IB} -35 -6 0 0 0.2 0.2 {}
T {NB} -35 14 0 0 0.2 0.2 {}
T {VSS} -35 34 0 0 0.2 0.2 {}
