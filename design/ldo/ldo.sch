v {xschem version=3.4.7 file_version=1.2
*--------------------------------------------------------------------
* ldo.sch
* 1.2 V capacitor-less regulator
*--------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {SENSE is tied to VOUT at the load.} -400 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -500 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -600 -470 0 1 {name=p2 lab=VOUT}
C {devices/iopin.sym} -600 -440 0 1 {name=p3 lab=SENSE}
C {devices/iopin.sym} -600 -410 0 1 {name=p4 lab=VREF}
C {devices/iopin.sym} -600 -380 0 1 {name=p5 lab=VSS}
C {ldo_core.sym} 0 -300 0 0 {name=xcore}
C {devices/lab_pin.sym} -100 -360 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} 100 -360 0 1 {name=l2 lab=GATE}
C {devices/lab_pin.sym} 100 -340 0 1 {name=l3 lab=VSNS}
C {devices/lab_pin.sym} 100 -320 0 1 {name=l4 lab=VOUT}
C {devices/lab_pin.sym} -100 -300 0 0 {name=l5 lab=SENSE}
C {devices/lab_pin.sym} -100 -280 0 0 {name=l6 lab=VREF}
C {devices/lab_pin.sym} -100 -240 0 0 {name=l7 lab=VSS}
C {ldo_pass.sym} 400 -300 0 0 {name=xpass}
C {devices/lab_pin.sym} 300 -340 0 0 {name=l8 lab=VIN}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l9 lab=GATE}
C {devices/lab_pin.sym} 500 -340 0 1 {name=l10 lab=VOUT}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l11 lab=VSNS}
C {devices/lab_pin.sym} 300 -260 0 0 {name=l12 lab=VSS}
