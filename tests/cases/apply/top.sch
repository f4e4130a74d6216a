v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {amp.sym} 0 0 0 0 {name=xamp[1:0]}
C {devices/iopin.sym} -100 0 0 0 {name=p1 lab=VIN}
C {sg13g2_pr/ptap1.sym} 100 0 0 0 {name=R1
model=ptap1
spiceprefix=X
w=0.78e-6
l=0.78e-6
}
