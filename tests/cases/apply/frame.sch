v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 0 0 0 {name=p1 lab=VIN}
C {devices/title.sym} 160 -30 0 0 {name=l1}
