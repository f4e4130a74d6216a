v {xschem version=3.4.7 file_version=1.2
*--------------------------------------------------------------------
* ldo_divider.sym
* Feedback divider with feed-forward capacitor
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
T {@symname} -40 -65 0 0 0.25 0.25 {}
T {@name} -40 45 0 0 0.2 0.2 {}

L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}

L 4 -60 -20 -40 -20 {}
L 4 60 0 40 0 {}
L 4 -60 20 -40 20 {}

B 5 -62.5 -22.5 -57.5 -17.5 {name=SENSE dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=FB dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=VSS dir=inout}

T {SENSE} -35 -26 0 0 0.2 0.2 {}
T {FB} 35 -6 0 1 0.2 0.2 {}
T {VSS} -35 14 0 0 0.2 0.2 {}
