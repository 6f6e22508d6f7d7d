v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -600 0 0 {name=p1 lab=PRE_B}
C {devices/iopin.sym} -900 -560 0 0 {name=p2 lab=VREF}
C {devices/iopin.sym} -900 -520 0 0 {name=p3 lab=RBL}
C {devices/iopin.sym} -900 -480 0 0 {name=p4 lab=RBLN}
C {devices/iopin.sym} -900 -440 0 0 {name=p5 lab=RREF}
C {devices/ipin.sym} -900 -400 0 0 {name=p6 lab=SAE}
C {devices/ipin.sym} -900 -360 0 0 {name=p7 lab=ISO}
C {devices/opin.sym} -900 -320 0 0 {name=p8 lab=Q}
C {devices/iopin.sym} -900 -280 0 0 {name=p9 lab=VDDP}
C {devices/iopin.sym} -900 -240 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} -900 -200 0 0 {name=p11 lab=VSS}
T {sense_col.sch   One bit's read path, drawn as a leaf} -900 -760 0 0 0.25 0.25 {}
T {RBLN is the neighbouring column's read bitline, a shielded feed-through to the second row of sense amps: no device here} -900 -730 0 0 0.25 0.25 {}
C {precharge.sym} -300 -400 0 0 {name=xpc}
C {devices/lab_pin.sym} -450 -450 0 0 {name=l1 lab=PRE_B}
C {devices/lab_pin.sym} -450 -430 0 0 {name=l2 lab=VREF}
C {devices/lab_pin.sym} -450 -410 0 0 {name=l3 lab=RBL}
C {devices/lab_pin.sym} -450 -390 0 0 {name=l4 lab=RREF}
C {devices/lab_pin.sym} -450 -370 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -450 -350 0 0 {name=l6 lab=VSS}
T {RREF: the column's sampled reference, a port so that a second-row cell can tie its own RBLN track to it and load RREF as its RBL is loaded} -450 -300 0 0 0.15 0.15 {}
C {sense_amp.sym} 300 -400 0 0 {name=xsa}
C {devices/lab_pin.sym} 150 -470 0 0 {name=l7 lab=SAE}
C {devices/lab_pin.sym} 150 -450 0 0 {name=l8 lab=RBL}
C {devices/lab_pin.sym} 150 -430 0 0 {name=l9 lab=RREF}
C {devices/lab_pin.sym} 150 -410 0 0 {name=l10 lab=ISO}
C {devices/lab_pin.sym} 450 -470 2 0 {name=l11 lab=Q}
C {devices/lab_pin.sym} 150 -370 0 0 {name=l12 lab=VDDP}
C {devices/lab_pin.sym} 150 -350 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 150 -330 0 0 {name=l14 lab=VSS}
