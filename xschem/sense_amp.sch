v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -900 -600 0 0 {name=p1 lab=SAE}
C {devices/ipin.sym} -900 -560 0 0 {name=p2 lab=RBL}
C {devices/ipin.sym} -900 -520 0 0 {name=p3 lab=RREF}
C {devices/ipin.sym} -900 -480 0 0 {name=p4 lab=ISO}
C {devices/opin.sym} -900 -440 0 0 {name=p5 lab=Q}
C {devices/iopin.sym} -900 -400 0 0 {name=p6 lab=VDDP}
C {devices/iopin.sym} -900 -360 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -900 -320 0 0 {name=p8 lab=VSS}
T {sense_amp.sch   StrongARM latch, SR latch and isolated output} -900 -800 0 0 0.25 0.25 {}
T {ISO-gated NOR and output buffer on VDD. Q = 1 when RBL > RREF at SAE (a stored 1 leaves RBL precharged).} -900 -770 0 0 0.25 0.25 {}
T {SAE is buffered inside each sense amp (MSN1-MSP2), so each latch gets a sharp edge of its own.} -900 -740 0 0 0.25 0.25 {}
T {Matched devices are separate instances (M1/M2, M3/M4, M5/M6, S1/S2, S3/S4, the two buffers).} -900 -710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -400 0 0 {name=M1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -430 2 0 {name=l1 lab=P1}
C {devices/lab_pin.sym} -420 -400 0 0 {name=l2 lab=RBL}
C {devices/lab_pin.sym} -380 -370 2 0 {name=l3 lab=T}
C {devices/lab_pin.sym} -380 -400 2 0 {name=l4 lab=VSS}
T {M1: input pair, RBL side: 4 um2 a device, long channel: kit Vt sigma 1.7 mV a device, 2.4 mV the pair (R10); its 22 fF gate is why the lines carry 50 fF} -340 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 2 0 {name=l5 lab=P2}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=RREF}
C {devices/lab_pin.sym} 320 -370 2 0 {name=l7 lab=T}
C {devices/lab_pin.sym} 320 -400 2 0 {name=l8 lab=VSS}
T {M2: input pair, RREF side: a separate instance identical to M1} 360 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=M3 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 2 0 {name=l9 lab=XN}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l10 lab=XP}
C {devices/lab_pin.sym} 1020 -370 2 0 {name=l11 lab=P1}
C {devices/lab_pin.sym} 1020 -400 2 0 {name=l12 lab=VSS}
T {M3: cross-coupled nfet: 1 um2 (Vt sigma 3.4 mV), as its mismatch reaches the input only divided by the pair's gain} 1060 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -400 0 0 {name=M4 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -430 2 0 {name=l13 lab=XP}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l14 lab=XN}
C {devices/lab_pin.sym} 1720 -370 2 0 {name=l15 lab=P2}
C {devices/lab_pin.sym} 1720 -400 2 0 {name=l16 lab=VSS}
T {M4: cross-coupled nfet, separate instance identical to M3} 1760 -410 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -200 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 2 0 {name=l17 lab=VDDP}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l18 lab=XP}
C {devices/lab_pin.sym} -380 -170 2 0 {name=l19 lab=XN}
C {devices/lab_pin.sym} -380 -200 2 0 {name=l20 lab=VDDP}
T {M5: cross-coupled pfet: 1 um2 (Vt sigma 5.9 mV); the pfets decide last, so their mismatch weighs most of the latch's} -340 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 2 0 {name=l21 lab=VDDP}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l22 lab=XN}
C {devices/lab_pin.sym} 320 -170 2 0 {name=l23 lab=XP}
C {devices/lab_pin.sym} 320 -200 2 0 {name=l24 lab=VDDP}
T {M6: cross-coupled pfet, separate instance identical to M5} 360 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -230 2 0 {name=l25 lab=T}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l26 lab=SAEI}
C {devices/lab_pin.sym} 1020 -170 2 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1020 -200 2 0 {name=l28 lab=VSS}
T {M7: tail: minimum length, wide enough that the pair, not the tail, limits the first discharge} 1060 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=S1 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -230 2 0 {name=l29 lab=VDDP}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l30 lab=SAEI}
C {devices/lab_pin.sym} 1720 -170 2 0 {name=l31 lab=XN}
C {devices/lab_pin.sym} 1720 -200 2 0 {name=l32 lab=VDDP}
T {S1: reset of XN while SAE is low: 1 um2, as S1-S4 still conduct while the tail turns on, and a minimum device (Vt sigma 14 mV) moved the trip point by several mV} 1760 -210 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=S2 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 2 0 {name=l33 lab=VDDP}
C {devices/lab_pin.sym} -420 0 0 0 {name=l34 lab=SAEI}
C {devices/lab_pin.sym} -380 30 2 0 {name=l35 lab=XP}
C {devices/lab_pin.sym} -380 0 2 0 {name=l36 lab=VDDP}
T {S2: reset of XP, identical to S1} -340 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=S3 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l37 lab=VDDP}
C {devices/lab_pin.sym} 280 0 0 0 {name=l38 lab=SAEI}
C {devices/lab_pin.sym} 320 30 2 0 {name=l39 lab=P1}
C {devices/lab_pin.sym} 320 0 2 0 {name=l40 lab=VDDP}
T {S3: reset of P1: no memory of the last decision in the pair's drains} 360 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=S4 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 2 0 {name=l41 lab=VDDP}
C {devices/lab_pin.sym} 980 0 0 0 {name=l42 lab=SAEI}
C {devices/lab_pin.sym} 1020 30 2 0 {name=l43 lab=P2}
C {devices/lab_pin.sym} 1020 0 2 0 {name=l44 lab=VDDP}
T {S4: reset of P2, identical to S3} 1060 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MSN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -30 2 0 {name=l45 lab=SAEB}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l46 lab=SAE}
C {devices/lab_pin.sym} 1720 30 2 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1720 0 2 0 {name=l48 lab=VSS}
T {MSN1: local SAE buffer, first inverter: the SAE pin sees one small gate, not 35 fF of tail and reset gates} 1760 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 200 0 0 {name=MSP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 170 2 0 {name=l49 lab=VDDP}
C {devices/lab_pin.sym} -420 200 0 0 {name=l50 lab=SAE}
C {devices/lab_pin.sym} -380 230 2 0 {name=l51 lab=SAEB}
C {devices/lab_pin.sym} -380 200 2 0 {name=l52 lab=VDDP}
T {MSP1: local SAE buffer, first inverter} -340 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MSN2 L=0.15 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 2 0 {name=l53 lab=SAEI}
C {devices/lab_pin.sym} 280 200 0 0 {name=l54 lab=SAEB}
C {devices/lab_pin.sym} 320 230 2 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 320 200 2 0 {name=l56 lab=VSS}
T {MSN2: local SAE driver: turns the tail on and S1-S4 off in about 0.1 ns at ss_cold, so the reset devices and the tail overlap briefly (a slow shared SAE made the latch decide a 60 mV read 1 wrongly at ss_cold)} 360 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MSP2 L=0.15 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 2 0 {name=l57 lab=VDDP}
C {devices/lab_pin.sym} 980 200 0 0 {name=l58 lab=SAEB}
C {devices/lab_pin.sym} 1020 230 2 0 {name=l59 lab=SAEI}
C {devices/lab_pin.sym} 1020 200 2 0 {name=l60 lab=VDDP}
T {MSP2: local SAE driver pull-up, twice the nfet} 1060 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 170 2 0 {name=l61 lab=SN}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l62 lab=XN}
C {devices/lab_pin.sym} 1720 230 2 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1720 200 2 0 {name=l64 lab=VSS}
T {MBN1: buffer inverter on XN: equal small loads on both latch outputs} 1760 190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 400 0 0 {name=MBP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 370 2 0 {name=l65 lab=VDDP}
C {devices/lab_pin.sym} -420 400 0 0 {name=l66 lab=XN}
C {devices/lab_pin.sym} -380 430 2 0 {name=l67 lab=SN}
C {devices/lab_pin.sym} -380 400 2 0 {name=l68 lab=VDDP}
T {MBP1: buffer inverter on XN, pull-up twice the nfet for a mid-rail threshold} -340 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MBN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 2 0 {name=l69 lab=RN}
C {devices/lab_pin.sym} 280 400 0 0 {name=l70 lab=XP}
C {devices/lab_pin.sym} 320 430 2 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 320 400 2 0 {name=l72 lab=VSS}
T {MBN2: buffer inverter on XP, identical to the XN buffer} 360 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MBP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 2 0 {name=l73 lab=VDDP}
C {devices/lab_pin.sym} 980 400 0 0 {name=l74 lab=XP}
C {devices/lab_pin.sym} 1020 430 2 0 {name=l75 lab=RN}
C {devices/lab_pin.sym} 1020 400 2 0 {name=l76 lab=VDDP}
T {MBP2: buffer inverter on XP} 1060 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 400 0 0 {name=ML1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 370 2 0 {name=l77 lab=QI}
C {devices/lab_pin.sym} 1680 400 0 0 {name=l78 lab=RN}
C {devices/lab_pin.sym} 1720 430 2 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1720 400 2 0 {name=l80 lab=VSS}
T {ML1: SR latch NOR (QI = not(RN or QIB)): minimum nfets} 1760 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 600 0 0 {name=ML2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 570 2 0 {name=l81 lab=QI}
C {devices/lab_pin.sym} -420 600 0 0 {name=l82 lab=QIB}
C {devices/lab_pin.sym} -380 630 2 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} -380 600 2 0 {name=l84 lab=VSS}
T {ML2: SR latch NOR, feedback input} -340 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=ML3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 2 0 {name=l85 lab=VDDP}
C {devices/lab_pin.sym} 280 600 0 0 {name=l86 lab=RN}
C {devices/lab_pin.sym} 320 630 2 0 {name=l87 lab=QM1}
C {devices/lab_pin.sym} 320 600 2 0 {name=l88 lab=VDDP}
T {ML3: SR latch NOR, series pull-up twice the inverter pfet} 360 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=ML4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 2 0 {name=l89 lab=QM1}
C {devices/lab_pin.sym} 980 600 0 0 {name=l90 lab=QIB}
C {devices/lab_pin.sym} 1020 630 2 0 {name=l91 lab=QI}
C {devices/lab_pin.sym} 1020 600 2 0 {name=l92 lab=VDDP}
T {ML4: SR latch NOR, series pull-up} 1060 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=ML5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 570 2 0 {name=l93 lab=QIB}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l94 lab=SN}
C {devices/lab_pin.sym} 1720 630 2 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1720 600 2 0 {name=l96 lab=VSS}
T {ML5: SR latch NOR (QIB = not(SN or QI)): set by SN} 1760 590 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 800 0 0 {name=ML6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 770 2 0 {name=l97 lab=QIB}
C {devices/lab_pin.sym} -420 800 0 0 {name=l98 lab=QI}
C {devices/lab_pin.sym} -380 830 2 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} -380 800 2 0 {name=l100 lab=VSS}
T {ML6: SR latch NOR, feedback input} -340 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=ML7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 2 0 {name=l101 lab=VDDP}
C {devices/lab_pin.sym} 280 800 0 0 {name=l102 lab=SN}
C {devices/lab_pin.sym} 320 830 2 0 {name=l103 lab=QM2}
C {devices/lab_pin.sym} 320 800 2 0 {name=l104 lab=VDDP}
T {ML7: SR latch NOR, series pull-up} 360 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=ML8 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 2 0 {name=l105 lab=QM2}
C {devices/lab_pin.sym} 980 800 0 0 {name=l106 lab=QI}
C {devices/lab_pin.sym} 1020 830 2 0 {name=l107 lab=QIB}
C {devices/lab_pin.sym} 1020 800 2 0 {name=l108 lab=VDDP}
T {ML8: SR latch NOR, series pull-up} 1060 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 800 0 0 {name=MI1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 770 2 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l110 lab=ISO}
C {devices/lab_pin.sym} 1720 830 2 0 {name=l111 lab=QO1}
C {devices/lab_pin.sym} 1720 800 2 0 {name=l112 lab=VDD}
T {MI1: isolation NOR on VDD (QO = QI and not ISO): ISO high cuts the only path from VDD, so a mid-rail QIB from a collapsing VDDP draws nothing (R7); high-Vt, as every VDD-side pfet here, for power-down leakage} 1760 790 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -400 1000 0 0 {name=MI2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -380 970 2 0 {name=l113 lab=QO1}
C {devices/lab_pin.sym} -420 1000 0 0 {name=l114 lab=QIB}
C {devices/lab_pin.sym} -380 1030 2 0 {name=l115 lab=QO}
C {devices/lab_pin.sym} -380 1000 2 0 {name=l116 lab=VDD}
T {MI2: isolation NOR, data pull-up in series below the ISO device} -340 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=MI3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 2 0 {name=l117 lab=QO}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l118 lab=ISO}
C {devices/lab_pin.sym} 320 1030 2 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 320 1000 2 0 {name=l120 lab=VSS}
T {MI3: isolation NOR: ISO forces QO, hence Q, to 0 with no device fighting it} 360 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MI4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 2 0 {name=l121 lab=QO}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l122 lab=QIB}
C {devices/lab_pin.sym} 1020 1030 2 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1020 1000 2 0 {name=l124 lab=VSS}
T {MI4: isolation NOR, data pull-down} 1060 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1000 0 0 {name=MO1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 970 2 0 {name=l125 lab=QOB}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l126 lab=QO}
C {devices/lab_pin.sym} 1720 1030 2 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1720 1000 2 0 {name=l128 lab=VSS}
T {MO1: output buffer, first inverter on VDD} 1760 990 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -400 1200 0 0 {name=MO2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} -380 1170 2 0 {name=l129 lab=VDD}
C {devices/lab_pin.sym} -420 1200 0 0 {name=l130 lab=QO}
C {devices/lab_pin.sym} -380 1230 2 0 {name=l131 lab=QOB}
C {devices/lab_pin.sym} -380 1200 2 0 {name=l132 lab=VDD}
T {MO2: output buffer, first inverter} -340 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MO3 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 2 0 {name=l133 lab=Q}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l134 lab=QOB}
C {devices/lab_pin.sym} 320 1230 2 0 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 320 1200 2 0 {name=l136 lab=VSS}
T {MO3: output driver on VDD: about 4 fF of next stage and 5 fF of wire in 0.1 ns} 360 1190 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 1200 0 0 {name=MO4 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 2 0 {name=l137 lab=VDD}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l138 lab=QOB}
C {devices/lab_pin.sym} 1020 1230 2 0 {name=l139 lab=Q}
C {devices/lab_pin.sym} 1020 1200 2 0 {name=l140 lab=VDD}
T {MO4: output driver pull-up, twice the nfet; high-Vt: a standard pfet of this width leaked about 100 nA at ff_hot} 1060 1190 0 0 0.15 0.15 {}
