v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -600 0 0 {name=p1 lab=PRE_B}
C {devices/iopin.sym} -900 -560 0 0 {name=p2 lab=VREF}
C {devices/iopin.sym} -900 -520 0 0 {name=p3 lab=RBL}
C {devices/iopin.sym} -900 -480 0 0 {name=p4 lab=RREF}
C {devices/iopin.sym} -900 -440 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -900 -400 0 0 {name=p6 lab=VSS}
T {precharge.sch   RBL precharge and sampled reference RREF} -900 -740 0 0 0.25 0.25 {}
T {RREF floats with RBL while PRE_B is high, so a supply step or the latch's kick after PRE_B rises is common mode} -900 -710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -400 0 0 {name=MPRE L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -430 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l2 lab=PRE_B}
C {devices/lab_pin.sym} -380 -370 2 0 {name=l3 lab=RBL}
C {devices/lab_pin.sym} -380 -400 2 0 {name=l4 lab=VDD}
T {MPRE: restores RBL from 0 V to VDD in the 20 ns low phase (tau about 0.1 ns into 25 fF); from VDD, not VDDP (R4)} -340 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=MREF L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 2 0 {name=l5 lab=VREF}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=PRE_B}
C {devices/lab_pin.sym} 320 -370 2 0 {name=l7 lab=RREF}
C {devices/lab_pin.sym} 320 -400 2 0 {name=l8 lab=VDD}
T {MREF: identical to MPRE on the same PRE_B: switch charge and feed-through land on RBL and RREF alike (R2)} 360 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -200 0 0 {name=CRA model=cap_mim_m3_1 W=1.86 L=8.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 -230 2 0 {name=l9 lab=RBL}
C {devices/lab_pin.sym} -400 -170 2 0 {name=l10 lab=VDD}
T {CRA: kit MIM, about 36 fF. The line, not the latch's 11 fF input gate, sets the kick at SAE, so a 1 fF difference of the two lines moves the trip point by about 4 mV, not 20. Returned to VDD, so a supply step moves RBL and RREF alike. Drawn 1.86 x 8.6 um (16.0 um2, the area of the first cut's 4 x 4) so that CRA and CRB sit side by side as mirror images in the 7.36 um pitch} -340 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=CRB model=cap_mim_m3_1 W=1.86 L=8.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -230 2 0 {name=l11 lab=RREF}
C {devices/lab_pin.sym} 300 -170 2 0 {name=l12 lab=VDD}
T {CRB: kit MIM identical to CRA, drawn as its mirror image: the reference line's share to VDD equals the bitline's} 360 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 0 0 0 {name=MRR L=0.15 W=0.42 nf=1 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 2 0 {name=l13 lab=RREF}
C {devices/lab_pin.sym} -420 0 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} -380 30 2 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} -380 0 2 0 {name=l18 lab=VSS}
T {MRR: replica read ports, off, each drawn with a drain of its own as the array's MRA, so RREF's share to VSS follows the transistor corner as RBL's does. A MIM in their place followed the cap corner (schematic offset bench: trip point +9.4 mV at ff with high passives). Twenty ports and their drawn drain straps stand for the 16 ports and the array's wire on RBL, a count set on the extracted cell} -340 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CVR model=cap_mim_m3_1 W=4.8 L=11.72 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 2 0 {name=l15 lab=VREF}
C {devices/lab_pin.sym} 300 30 2 0 {name=l16 lab=VDD}
T {CVR: kit MIM, about 118 fF a column to VDD. With the samples' own share to VDD, VREF follows a fast VDD step within 5 mV in 50, as RBL does. Drawn 4.8 x 11.72 um (56.3 um2, the first cut's 7.5 x 7.5 within 0.1%), because a 7.5 um plate and the generator's bottom-plate contact column do not fit the 7.36 um pitch} 360 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CVR2 model=cap_mim_m3_1 W=4.8 L=3.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 2 0 {name=l19 lab=VREF}
C {devices/lab_pin.sym} 300 230 2 0 {name=l20 lab=VDD}
T {CVR2: kit MIM, about 34 fF in parallel with CVR (15.4 um2, CVR's area plus 27%), drawn below CRA and CRB because CVR cannot grow in the pitch. CVR alone left VREF 5.1 mV behind a fast VDD step at ss with low passives (vref_step on the extracted column). More decoupling slows VREF's recovery between consecutive reads, so little more is added. Its own instance: netgen merges parallel MIMs only when their sizes agree} 360 190 0 0 0.15 0.15 {}
