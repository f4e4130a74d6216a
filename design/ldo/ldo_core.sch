v {xschem version=3.4.7 file_version=1.2
*--------------------------------------------------------------------
* ldo_core.sch
* Regulator control: amplifier, compensation, dip detector, bias
*--------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {GATE drives the joined gates of Mo and MS in ldo_pass. VSNS is the drain of MS.} -400 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} -600 -500 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -600 -470 0 1 {name=p2 lab=GATE}
C {devices/iopin.sym} -600 -440 0 1 {name=p3 lab=VSNS}
C {devices/iopin.sym} -600 -410 0 1 {name=p4 lab=VOUT}
C {devices/iopin.sym} -600 -380 0 1 {name=p5 lab=SENSE}
C {devices/iopin.sym} -600 -350 0 1 {name=p6 lab=VREF}
C {devices/iopin.sym} -600 -320 0 1 {name=p7 lab=VSS}
C {ldo_amp.sym} 0 -300 0 0 {name=xamp}
C {devices/lab_pin.sym} -100 -380 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} 100 -380 0 1 {name=l2 lab=VOUT}
C {devices/lab_pin.sym} 100 -360 0 1 {name=l3 lab=VSNS}
C {devices/lab_pin.sym} -100 -340 0 0 {name=l4 lab=FB}
C {devices/lab_pin.sym} -100 -320 0 0 {name=l5 lab=VREF}
C {devices/lab_pin.sym} 100 -300 0 1 {name=l6 lab=GATE}
C {devices/lab_pin.sym} 100 -280 0 1 {name=l7 lab=DIODE}
C {devices/lab_pin.sym} 100 -260 0 1 {name=l8 lab=SG}
C {devices/lab_pin.sym} -100 -240 0 0 {name=l9 lab=NB}
C {devices/lab_pin.sym} -100 -220 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 100 -200 0 1 {name=l34 lab=TAIL}
C {ldo_buffer.sym} 400 -300 0 0 {name=xbuffer}
C {devices/lab_pin.sym} 480 -360 0 1 {name=l11 lab=VOUT}
C {devices/lab_pin.sym} 480 -340 0 1 {name=l12 lab=GATE}
C {devices/lab_pin.sym} 480 -320 0 1 {name=l13 lab=DIODE}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l14 lab=SG}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l15 lab=NB}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l16 lab=IB}
C {devices/lab_pin.sym} 320 -240 0 0 {name=l17 lab=VSS}
C {ldo_dip.sym} 800 -300 0 0 {name=xdip}
C {devices/lab_pin.sym} 720 -340 0 0 {name=l18 lab=VIN}
C {devices/lab_pin.sym} 880 -340 0 1 {name=l19 lab=VOUT}
C {devices/lab_pin.sym} 880 -320 0 1 {name=l20 lab=TAIL}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l21 lab=IB}
C {devices/lab_pin.sym} 720 -280 0 0 {name=l22 lab=NB}
C {devices/lab_pin.sym} 720 -260 0 0 {name=l23 lab=PB}
C {devices/lab_pin.sym} 720 -240 0 0 {name=l33 lab=VSS}
C {ldo_clamp.sym} 400 -50 0 0 {name=xclamp}
C {devices/lab_pin.sym} 340 -70 0 0 {name=l24 lab=VIN}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l25 lab=GATE}
C {ldo_bias.sym} 0 -50 0 0 {name=xbias}
C {devices/lab_pin.sym} -80 -70 0 0 {name=l26 lab=VIN}
C {devices/lab_pin.sym} 80 -70 0 1 {name=l27 lab=NB}
C {devices/lab_pin.sym} 80 -50 0 1 {name=l28 lab=IB}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 80 -10 0 1 {name=l35 lab=PB}
C {ldo_divider.sym} 800 -50 0 0 {name=xdivider}
C {devices/lab_pin.sym} 740 -70 0 0 {name=l30 lab=SENSE}
C {devices/lab_pin.sym} 860 -50 0 1 {name=l31 lab=FB}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l32 lab=VSS}
C {ldo_idle.sym} 1200 -300 0 0 {name=xidle}
C {devices/lab_pin.sym} 1140 -340 0 0 {name=l40 lab=VIN}
C {devices/lab_pin.sym} 1260 -340 0 1 {name=l41 lab=VOUT}
C {devices/lab_pin.sym} 1260 -320 0 1 {name=l42 lab=GATE}
C {devices/lab_pin.sym} 1140 -320 0 0 {name=l43 lab=DIODE}
C {devices/lab_pin.sym} 1140 -300 0 0 {name=l44 lab=IB}
C {devices/lab_pin.sym} 1140 -280 0 0 {name=l45 lab=NB}
C {devices/lab_pin.sym} 1140 -260 0 0 {name=l46 lab=VSS}
