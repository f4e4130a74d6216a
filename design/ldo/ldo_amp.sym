v {xschem version=3.4.7 file_version=1.2
*--------------------------------------------------------------------
* ldo_amp.sym
* Error amplifier with sense and voltage mirrors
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
T {@symname} -80 -125 0 0 0.25 0.25 {}
T {@name} -80 125 0 0 0.2 0.2 {}

L 4 -80 -100 80 -100 {}
L 4 -80 120 80 120 {}
L 4 -80 -100 -80 120 {}
L 4 80 -100 80 120 {}

L 4 -100 -80 -80 -80 {}
L 4 100 -80 80 -80 {}
L 4 100 -60 80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 100 0 80 0 {}
L 4 100 20 80 20 {}
L 4 100 40 80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 100 100 80 100 {}

B 5 -102.5 -82.5 -97.5 -77.5 {name=VIN dir=inout}
B 5 97.5 -82.5 102.5 -77.5 {name=VOUT dir=inout}
B 5 97.5 -62.5 102.5 -57.5 {name=VSNS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=FB dir=inout}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VREF dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=GATE dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=DIODE dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=SG dir=inout}
B 5 -102.5 57.5 -97.5 62.5 {name=NB dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=VSS dir=inout}
B 5 97.5 97.5 102.5 102.5 {name=TAIL dir=inout}

T {VIN} -75 -86 0 0 0.2 0.2 {}
T {VOUT} 75 -86 0 1 0.2 0.2 {}
T {VSNS} 75 -66 0 1 0.2 0.2 {}
T {FB} -75 -46 0 0 0.2 0.2 {}
T {VREF} -75 -26 0 0 0.2 0.2 {}
T {GATE} 75 -6 0 1 0.2 0.2 {}
T {DIODE} 75 14 0 1 0.2 0.2 {}
T {SG} 75 34 0 1 0.2 0.2 {}
T {NB} -75 54 0 0 0.2 0.2 {}
T {VSS} -75 74 0 0 0.2 0.2 {}
T {TAIL} 75 94 0 1 0.2 0.2 {}
