v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference: stacked diode on IBIAS, cascoded PB branch} -20 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MBC W=0.42 L=4 nf=1 mult=20 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MB W=0.42 L=4 nf=1 mult=20 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 30 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MBDL W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 30 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MBDR W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MPBN W=0.42 L=4 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=PBN}
C {lab_pin.sym} 820 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 0 0 0 {name=l19 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MPBC W=0.42 L=4 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1020 30 0 0 {name=l22 sig_type=std_logic lab=PBN}
C {lab_pin.sym} 980 0 0 0 {name=l23 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MPB W=0.42 L=4 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l26 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1180 0 0 0 {name=l27 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MPBDL W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 30 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MPBDR W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 30 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {Chain replica, as the neuron just before firing} -20 80 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=RM1 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l37 sig_type=std_logic lab=RX}
C {lab_pin.sym} 20 230 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l39 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 20 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 360 0 0 {name=RLIM1A1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l41 sig_type=std_logic lab=RY1A1}
C {lab_pin.sym} 20 330 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 360 0 0 {name=l43 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 360 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 360 0 0 {name=RLIM1A2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 390 0 0 {name=l302 sig_type=std_logic lab=RY1A2}
C {lab_pin.sym} 220 330 0 0 {name=l303 sig_type=std_logic lab=RY1A1}
C {lab_pin.sym} 180 360 0 0 {name=l304 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 360 0 0 {name=l305 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 360 0 0 {name=RLIM1A3 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l306 sig_type=std_logic lab=RY1}
C {lab_pin.sym} 420 330 0 0 {name=l307 sig_type=std_logic lab=RY1A2}
C {lab_pin.sym} 380 360 0 0 {name=l308 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 360 0 0 {name=l309 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 360 0 0 {name=RLIM1B1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 390 0 0 {name=l310 sig_type=std_logic lab=RY1B1}
C {lab_pin.sym} 620 330 0 0 {name=l311 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 360 0 0 {name=l312 sig_type=std_logic lab=PB}
C {lab_pin.sym} 620 360 0 0 {name=l313 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 360 0 0 {name=RLIM1B2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 390 0 0 {name=l314 sig_type=std_logic lab=RY1B2}
C {lab_pin.sym} 820 330 0 0 {name=l315 sig_type=std_logic lab=RY1B1}
C {lab_pin.sym} 780 360 0 0 {name=l316 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 360 0 0 {name=l317 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 360 0 0 {name=RLIM1B3 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 390 0 0 {name=l318 sig_type=std_logic lab=RY1}
C {lab_pin.sym} 1020 330 0 0 {name=l319 sig_type=std_logic lab=RY1B2}
C {lab_pin.sym} 980 360 0 0 {name=l320 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1020 360 0 0 {name=l321 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 360 0 0 {name=RLIM1C1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 390 0 0 {name=l322 sig_type=std_logic lab=RY1C1}
C {lab_pin.sym} 1220 330 0 0 {name=l323 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 360 0 0 {name=l324 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 360 0 0 {name=l325 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 360 0 0 {name=RLIM1C2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 390 0 0 {name=l326 sig_type=std_logic lab=RY1C2}
C {lab_pin.sym} 1420 330 0 0 {name=l327 sig_type=std_logic lab=RY1C1}
C {lab_pin.sym} 1380 360 0 0 {name=l328 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1420 360 0 0 {name=l329 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 360 0 0 {name=RLIM1C3 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 390 0 0 {name=l330 sig_type=std_logic lab=RY1}
C {lab_pin.sym} 1620 330 0 0 {name=l331 sig_type=std_logic lab=RY1C2}
C {lab_pin.sym} 1580 360 0 0 {name=l332 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1620 360 0 0 {name=l333 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 200 0 0 {name=RD1A W=0.42 L=1.6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l45 sig_type=std_logic lab=RX}
C {lab_pin.sym} 220 170 0 0 {name=l46 sig_type=std_logic lab=RY1}
C {lab_pin.sym} 180 200 0 0 {name=l47 sig_type=std_logic lab=RX}
C {lab_pin.sym} 220 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 200 0 0 {name=RD1B W=0.42 L=1.6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l334 sig_type=std_logic lab=RX}
C {lab_pin.sym} 420 170 0 0 {name=l335 sig_type=std_logic lab=RY1}
C {lab_pin.sym} 380 200 0 0 {name=l336 sig_type=std_logic lab=RX}
C {lab_pin.sym} 420 200 0 0 {name=l337 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 200 0 0 {name=RM2 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 230 0 0 {name=l50 sig_type=std_logic lab=RSPK}
C {lab_pin.sym} 580 200 0 0 {name=l51 sig_type=std_logic lab=RX}
C {lab_pin.sym} 620 200 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 200 0 0 {name=RN2 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l53 sig_type=std_logic lab=RSPK}
C {lab_pin.sym} 820 230 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l55 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 200 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 200 0 0 {name=RD2A W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l57 sig_type=std_logic lab=RSPK}
C {lab_pin.sym} 1020 230 0 0 {name=l58 sig_type=std_logic lab=RZ0}
C {lab_pin.sym} 980 200 0 0 {name=l59 sig_type=std_logic lab=RSPK}
C {lab_pin.sym} 1020 200 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=RD2B W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l61 sig_type=std_logic lab=RZ0}
C {lab_pin.sym} 1220 230 0 0 {name=l62 sig_type=std_logic lab=RZ1}
C {lab_pin.sym} 1180 200 0 0 {name=l63 sig_type=std_logic lab=RZ0}
C {lab_pin.sym} 1220 200 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=RLIM2A W=0.42 L=0.6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 0 {name=l65 sig_type=std_logic lab=RZ1}
C {lab_pin.sym} 1420 230 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 200 0 0 {name=l67 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1420 200 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 200 0 0 {name=RLIM2B W=0.42 L=0.6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l338 sig_type=std_logic lab=RZ1}
C {lab_pin.sym} 1620 230 0 0 {name=l339 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 200 0 0 {name=l340 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1620 200 0 0 {name=l341 sig_type=std_logic lab=VSS}
T {Spike buffer threshold, stacks of three} -20 440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 560 0 0 {name=TPL1 W=0.42 L=0.5 nf=1 mult=3 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 590 0 0 {name=l70 sig_type=std_logic lab=TP1}
C {lab_pin.sym} -20 560 0 0 {name=l71 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 560 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 560 0 0 {name=TPL2 W=0.42 L=0.5 nf=1 mult=3 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l73 sig_type=std_logic lab=TP1}
C {lab_pin.sym} 220 590 0 0 {name=l74 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 180 560 0 0 {name=l75 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 560 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 560 0 0 {name=TPL3 W=0.42 L=0.5 nf=1 mult=3 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l77 sig_type=std_logic lab=TP2}
C {lab_pin.sym} 420 590 0 0 {name=l78 sig_type=std_logic lab=TP}
C {lab_pin.sym} 380 560 0 0 {name=l79 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 560 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 560 0 0 {name=TPI1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l81 sig_type=std_logic lab=TP}
C {lab_pin.sym} 620 590 0 0 {name=l82 sig_type=std_logic lab=TQ1}
C {lab_pin.sym} 580 560 0 0 {name=l83 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 620 560 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 560 0 0 {name=TPI2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 530 0 0 {name=l85 sig_type=std_logic lab=TQ1}
C {lab_pin.sym} 820 590 0 0 {name=l86 sig_type=std_logic lab=TQ2}
C {lab_pin.sym} 780 560 0 0 {name=l87 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 820 560 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 560 0 0 {name=TPI3 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 530 0 0 {name=l89 sig_type=std_logic lab=TQ2}
C {lab_pin.sym} 1020 590 0 0 {name=l90 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 980 560 0 0 {name=l91 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1020 560 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 560 0 0 {name=TNI3 W=0.42 L=0.5 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l93 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1220 590 0 0 {name=l94 sig_type=std_logic lab=TM2}
C {lab_pin.sym} 1180 560 0 0 {name=l95 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1220 560 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 560 0 0 {name=TNI2 W=0.42 L=0.5 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 530 0 0 {name=l97 sig_type=std_logic lab=TM2}
C {lab_pin.sym} 1420 590 0 0 {name=l98 sig_type=std_logic lab=TM1}
C {lab_pin.sym} 1380 560 0 0 {name=l99 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1420 560 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 560 0 0 {name=TNI1 W=0.42 L=0.5 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 530 0 0 {name=l101 sig_type=std_logic lab=TM1}
C {lab_pin.sym} 1620 590 0 0 {name=l102 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1580 560 0 0 {name=l103 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 1620 560 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 560 0 0 {name=TNL3 W=0.42 L=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 530 0 0 {name=l105 sig_type=std_logic lab=TN}
C {lab_pin.sym} 1820 590 0 0 {name=l106 sig_type=std_logic lab=TN2}
C {lab_pin.sym} 1780 560 0 0 {name=l107 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1820 560 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 720 0 0 {name=TNL2 W=0.42 L=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l109 sig_type=std_logic lab=TN2}
C {lab_pin.sym} 20 750 0 0 {name=l110 sig_type=std_logic lab=TN1}
C {lab_pin.sym} -20 720 0 0 {name=l111 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 720 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 720 0 0 {name=TNL1 W=0.42 L=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l113 sig_type=std_logic lab=TN1}
C {lab_pin.sym} 220 750 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 720 0 0 {name=l115 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 720 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {Loop amplifier, symmetric OTA and follower onto VREP} -20 800 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 920 0 0 {name=AI1 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 890 0 0 {name=l117 sig_type=std_logic lab=AD1}
C {lab_pin.sym} 20 950 0 0 {name=l118 sig_type=std_logic lab=AT}
C {lab_pin.sym} -20 920 0 0 {name=l119 sig_type=std_logic lab=RSPK}
C {lab_pin.sym} 20 920 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 920 0 0 {name=AI2 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 890 0 0 {name=l121 sig_type=std_logic lab=AD2}
C {lab_pin.sym} 220 950 0 0 {name=l122 sig_type=std_logic lab=AT}
C {lab_pin.sym} 180 920 0 0 {name=l123 sig_type=std_logic lab=VTH}
C {lab_pin.sym} 220 920 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 920 0 0 {name=AT W=0.42 L=4 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 890 0 0 {name=l125 sig_type=std_logic lab=AT}
C {lab_pin.sym} 420 950 0 0 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 920 0 0 {name=l127 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 920 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 920 0 0 {name=AL1 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 890 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 950 0 0 {name=l130 sig_type=std_logic lab=AD1}
C {lab_pin.sym} 580 920 0 0 {name=l131 sig_type=std_logic lab=AD1}
C {lab_pin.sym} 620 920 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 920 0 0 {name=AL2 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 890 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 950 0 0 {name=l134 sig_type=std_logic lab=AD2}
C {lab_pin.sym} 780 920 0 0 {name=l135 sig_type=std_logic lab=AD2}
C {lab_pin.sym} 820 920 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 920 0 0 {name=AC1 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 890 0 0 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 950 0 0 {name=l138 sig_type=std_logic lab=AN}
C {lab_pin.sym} 980 920 0 0 {name=l139 sig_type=std_logic lab=AD1}
C {lab_pin.sym} 1020 920 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 920 0 0 {name=AND W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 890 0 0 {name=l141 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1220 950 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 920 0 0 {name=l143 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1220 920 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 920 0 0 {name=ANO W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 890 0 0 {name=l145 sig_type=std_logic lab=AOUT}
C {lab_pin.sym} 1420 950 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 920 0 0 {name=l147 sig_type=std_logic lab=AN}
C {lab_pin.sym} 1420 920 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 920 0 0 {name=AO W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 890 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 950 0 0 {name=l150 sig_type=std_logic lab=AOUT}
C {lab_pin.sym} 1580 920 0 0 {name=l151 sig_type=std_logic lab=AD2}
C {lab_pin.sym} 1620 920 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 920 0 0 {name=CR model=cap_mim_m3_1 W=28 L=28 MF=4 spiceprefix=X}
C {lab_pin.sym} 1800 890 0 0 {name=l153 sig_type=std_logic lab=CRZ}
C {lab_pin.sym} 1800 950 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 920 0 0 {name=RZ L=40.7 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 890 0 0 {name=lrz1 sig_type=std_logic lab=AOUT}
C {lab_pin.sym} 2000 950 0 0 {name=lrz2 sig_type=std_logic lab=CRZ}
C {lab_pin.sym} 1980 920 0 0 {name=lrz3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1080 0 0 {name=AF W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l155 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1110 0 0 {name=l156 sig_type=std_logic lab=VREP}
C {lab_pin.sym} -20 1080 0 0 {name=l157 sig_type=std_logic lab=AOUT}
C {lab_pin.sym} 20 1080 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1080 0 0 {name=AFB W=0.42 L=4 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1050 0 0 {name=l159 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 220 1110 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1080 0 0 {name=l161 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 1080 0 0 {name=l162 sig_type=std_logic lab=VSS}
T {Start-up, off once VREP nears its level} 380 990 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1080 0 0 {name=SP1 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1050 0 0 {name=lsu1a sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1110 0 0 {name=lsu1b sig_type=std_logic lab=SUP}
C {lab_pin.sym} 380 1080 0 0 {name=lsu1c sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 1080 0 0 {name=lsu1d sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1080 0 0 {name=SP2 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1050 0 0 {name=lsu2a sig_type=std_logic lab=SUP}
C {lab_pin.sym} 620 1110 0 0 {name=lsu2b sig_type=std_logic lab=SU}
C {lab_pin.sym} 580 1080 0 0 {name=lsu2c sig_type=std_logic lab=PB}
C {lab_pin.sym} 620 1080 0 0 {name=lsu2d sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1080 0 0 {name=SD W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1050 0 0 {name=lsu3a sig_type=std_logic lab=SU}
C {lab_pin.sym} 820 1110 0 0 {name=lsu3b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1080 0 0 {name=lsu3c sig_type=std_logic lab=VREP}
C {lab_pin.sym} 820 1080 0 0 {name=lsu3d sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1080 0 0 {name=SI W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 1050 0 0 {name=lsu4a sig_type=std_logic lab=AD2}
C {lab_pin.sym} 1020 1110 0 0 {name=lsu4b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1080 0 0 {name=lsu4c sig_type=std_logic lab=SU}
C {lab_pin.sym} 1020 1080 0 0 {name=lsu4d sig_type=std_logic lab=VSS}
T {Reference current, VREP over RT} -20 1160 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1280 0 0 {name=VI1 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l163 sig_type=std_logic lab=VD}
C {lab_pin.sym} 20 1310 0 0 {name=l164 sig_type=std_logic lab=VT}
C {lab_pin.sym} -20 1280 0 0 {name=l165 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 20 1280 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1280 0 0 {name=VI2 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1250 0 0 {name=l167 sig_type=std_logic lab=VG}
C {lab_pin.sym} 220 1310 0 0 {name=l168 sig_type=std_logic lab=VT}
C {lab_pin.sym} 180 1280 0 0 {name=l169 sig_type=std_logic lab=RT}
C {lab_pin.sym} 220 1280 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1280 0 0 {name=VT W=0.42 L=4 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1250 0 0 {name=l171 sig_type=std_logic lab=VT}
C {lab_pin.sym} 420 1310 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1280 0 0 {name=l173 sig_type=std_logic lab=NB}
C {lab_pin.sym} 420 1280 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1280 0 0 {name=VL1 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1250 0 0 {name=l175 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1310 0 0 {name=l176 sig_type=std_logic lab=VD}
C {lab_pin.sym} 580 1280 0 0 {name=l177 sig_type=std_logic lab=VD}
C {lab_pin.sym} 620 1280 0 0 {name=l178 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1280 0 0 {name=VL2 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1250 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1310 0 0 {name=l180 sig_type=std_logic lab=VG}
C {lab_pin.sym} 780 1280 0 0 {name=l181 sig_type=std_logic lab=VD}
C {lab_pin.sym} 820 1280 0 0 {name=l182 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1280 0 0 {name=CV model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1250 0 0 {name=l183 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1000 1310 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1280 0 0 {name=MT W=0.42 L=1 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1250 0 0 {name=l185 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1220 1310 0 0 {name=l186 sig_type=std_logic lab=RT}
C {lab_pin.sym} 1180 1280 0 0 {name=l187 sig_type=std_logic lab=VG}
C {lab_pin.sym} 1220 1280 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 1280 0 0 {name=PT W=2 L=8 nf=1 mult=10 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 1250 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 1310 0 0 {name=l190 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1380 1280 0 0 {name=l191 sig_type=std_logic lab=PT}
C {lab_pin.sym} 1420 1280 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 1280 0 0 {name=RTA L=2002 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1250 0 0 {name=l193 sig_type=std_logic lab=RT}
C {lab_pin.sym} 1600 1310 0 0 {name=l194 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1580 1280 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 1280 0 0 {name=RTB L=1391 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1250 0 0 {name=l196 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1800 1310 0 0 {name=l197 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 1280 0 0 {name=l198 sig_type=std_logic lab=VSS}
T {Tail current} -20 1360 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1480 0 0 {name=PCN W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1450 0 0 {name=l199 sig_type=std_logic lab=PC}
C {lab_pin.sym} 20 1510 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1480 0 0 {name=l201 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 1480 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1480 0 0 {name=PCD1 W=2 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1450 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1510 0 0 {name=l204 sig_type=std_logic lab=PCM}
C {lab_pin.sym} 180 1480 0 0 {name=l205 sig_type=std_logic lab=PCM}
C {lab_pin.sym} 220 1480 0 0 {name=l206 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1480 0 0 {name=PCD2 W=2 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1450 0 0 {name=l207 sig_type=std_logic lab=PCM}
C {lab_pin.sym} 420 1510 0 0 {name=l208 sig_type=std_logic lab=PC}
C {lab_pin.sym} 380 1480 0 0 {name=l209 sig_type=std_logic lab=PC}
C {lab_pin.sym} 420 1480 0 0 {name=l210 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1480 0 0 {name=PTT W=2 L=8 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1450 0 0 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 1510 0 0 {name=l212 sig_type=std_logic lab=NTC}
C {lab_pin.sym} 580 1480 0 0 {name=l213 sig_type=std_logic lab=PT}
C {lab_pin.sym} 620 1480 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1480 0 0 {name=PTTC W=2 L=8 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1450 0 0 {name=l215 sig_type=std_logic lab=NTC}
C {lab_pin.sym} 820 1510 0 0 {name=l216 sig_type=std_logic lab=NT}
C {lab_pin.sym} 780 1480 0 0 {name=l217 sig_type=std_logic lab=PC}
C {lab_pin.sym} 820 1480 0 0 {name=l218 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1480 0 0 {name=NT W=2 L=8 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 1450 0 0 {name=l219 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1020 1510 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1480 0 0 {name=l221 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1020 1480 0 0 {name=l222 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1480 0 0 {name=TT W=2 L=8 nf=1 mult=4 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1450 0 0 {name=l223 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1220 1510 0 0 {name=l224 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1480 0 0 {name=l225 sig_type=std_logic lab=NT}
C {lab_pin.sym} 1220 1480 0 0 {name=l226 sig_type=std_logic lab=VSS}
T {Native pair, degenerated, ABBA} -20 1560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1680 0 0 {name=P1A W=4 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l227 sig_type=std_logic lab=PF}
C {lab_pin.sym} 20 1710 0 0 {name=l228 sig_type=std_logic lab=S1}
C {lab_pin.sym} -20 1680 0 0 {name=l229 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 20 1680 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 200 1680 0 0 {name=P2A W=4 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 220 1650 0 0 {name=l231 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1710 0 0 {name=l232 sig_type=std_logic lab=S2}
C {lab_pin.sym} 180 1680 0 0 {name=l233 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 220 1680 0 0 {name=l234 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 1680 0 0 {name=P2B W=4 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 420 1650 0 0 {name=l235 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1710 0 0 {name=l236 sig_type=std_logic lab=S2}
C {lab_pin.sym} 380 1680 0 0 {name=l237 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 420 1680 0 0 {name=l238 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 1680 0 0 {name=P1B W=4 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 620 1650 0 0 {name=l239 sig_type=std_logic lab=PF}
C {lab_pin.sym} 620 1710 0 0 {name=l240 sig_type=std_logic lab=S1}
C {lab_pin.sym} 580 1680 0 0 {name=l241 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 620 1680 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 1680 0 0 {name=RS1 L=543 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1650 0 0 {name=l243 sig_type=std_logic lab=S1}
C {lab_pin.sym} 800 1710 0 0 {name=l244 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 780 1680 0 0 {name=l245 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 1680 0 0 {name=RS2 L=543 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1650 0 0 {name=l246 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1000 1710 0 0 {name=l247 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 980 1680 0 0 {name=l248 sig_type=std_logic lab=VSS}
T {Folded steering current and shift resistor} -20 1760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1880 0 0 {name=PF W=2 L=8 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l249 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 1910 0 0 {name=l250 sig_type=std_logic lab=PF}
C {lab_pin.sym} -20 1880 0 0 {name=l251 sig_type=std_logic lab=PF}
C {lab_pin.sym} 20 1880 0 0 {name=l252 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1880 0 0 {name=PFO W=2 L=8 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1850 0 0 {name=l253 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1910 0 0 {name=l254 sig_type=std_logic lab=NFC}
C {lab_pin.sym} 180 1880 0 0 {name=l255 sig_type=std_logic lab=PF}
C {lab_pin.sym} 220 1880 0 0 {name=l256 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1880 0 0 {name=PFOC W=2 L=8 nf=1 mult=4 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1850 0 0 {name=l257 sig_type=std_logic lab=NFC}
C {lab_pin.sym} 420 1910 0 0 {name=l258 sig_type=std_logic lab=NF}
C {lab_pin.sym} 380 1880 0 0 {name=l259 sig_type=std_logic lab=PC}
C {lab_pin.sym} 420 1880 0 0 {name=l260 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1880 0 0 {name=NF W=2 L=8 nf=1 mult=7 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1850 0 0 {name=l261 sig_type=std_logic lab=NF}
C {lab_pin.sym} 620 1910 0 0 {name=l262 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 1880 0 0 {name=l263 sig_type=std_logic lab=NF}
C {lab_pin.sym} 620 1880 0 0 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1880 0 0 {name=NS W=2 L=8 nf=1 mult=7 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1850 0 0 {name=l265 sig_type=std_logic lab=VB}
C {lab_pin.sym} 820 1910 0 0 {name=l266 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 1880 0 0 {name=l267 sig_type=std_logic lab=NF}
C {lab_pin.sym} 820 1880 0 0 {name=l268 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 1880 0 0 {name=RSH L=3175 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1850 0 0 {name=l269 sig_type=std_logic lab=VREP}
C {lab_pin.sym} 1000 1910 0 0 {name=l270 sig_type=std_logic lab=VB}
C {lab_pin.sym} 980 1880 0 0 {name=l271 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1880 0 0 {name=CB model=cap_mim_m3_1 W=28 L=28 MF=7 spiceprefix=X}
C {lab_pin.sym} 1200 1850 0 0 {name=l272 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1200 1910 0 0 {name=l273 sig_type=std_logic lab=VSS}
T {Seed rail: VB plus R1 times the seed current less the steered copy, never below VB} -20 1960 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2080 0 0 {name=PD W=2 L=8 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l274 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 2110 0 0 {name=l275 sig_type=std_logic lab=VB1C}
C {lab_pin.sym} -20 2080 0 0 {name=l276 sig_type=std_logic lab=PT}
C {lab_pin.sym} 20 2080 0 0 {name=l277 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 2080 0 0 {name=PDC W=2 L=8 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 2050 0 0 {name=l278 sig_type=std_logic lab=VB1C}
C {lab_pin.sym} 220 2110 0 0 {name=l279 sig_type=std_logic lab=Q}
C {lab_pin.sym} 180 2080 0 0 {name=l280 sig_type=std_logic lab=PC}
C {lab_pin.sym} 220 2080 0 0 {name=l281 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2080 0 0 {name=NSD W=2 L=8 nf=1 mult=8 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 2050 0 0 {name=l282 sig_type=std_logic lab=Q}
C {lab_pin.sym} 420 2110 0 0 {name=l283 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 2080 0 0 {name=l284 sig_type=std_logic lab=NF}
C {lab_pin.sym} 420 2080 0 0 {name=l285 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 2080 0 0 {name=R1 L=4391 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 2050 0 0 {name=l286 sig_type=std_logic lab=VB}
C {lab_pin.sym} 600 2110 0 0 {name=l287 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 580 2080 0 0 {name=l288 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2080 0 0 {name=CB1 model=cap_mim_m3_1 W=28 L=28 MF=3 spiceprefix=X}
C {lab_pin.sym} 800 2050 0 0 {name=l289 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 800 2110 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 2080 0 0 {name=MQ W=2 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 2050 0 0 {name=lq0a sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 2110 0 0 {name=lq0b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 2080 0 0 {name=lq0c sig_type=std_logic lab=Q}
C {lab_pin.sym} 1020 2080 0 0 {name=lq0d sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 2080 0 0 {name=MQS W=2 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 2050 0 0 {name=lq1a sig_type=std_logic lab=VB}
C {lab_pin.sym} 1220 2110 0 0 {name=lq1b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 2080 0 0 {name=lq1c sig_type=std_logic lab=Q}
C {lab_pin.sym} 1220 2080 0 0 {name=lq1d sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 2080 0 0 {name=MQP W=2 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 2050 0 0 {name=lq2a sig_type=std_logic lab=QPC}
C {lab_pin.sym} 1420 2110 0 0 {name=lq2b sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 2080 0 0 {name=lq2c sig_type=std_logic lab=Q}
C {lab_pin.sym} 1420 2080 0 0 {name=lq2d sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 2080 0 0 {name=MPQ W=2 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 2110 0 0 {name=lq3a sig_type=std_logic lab=QP}
C {lab_pin.sym} 1620 2050 0 0 {name=lq3b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 2080 0 0 {name=lq3c sig_type=std_logic lab=QP}
C {lab_pin.sym} 1620 2080 0 0 {name=lq3d sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2080 0 0 {name=MPQS W=2 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1820 2110 0 0 {name=lq4a sig_type=std_logic lab=QSC}
C {lab_pin.sym} 1820 2050 0 0 {name=lq4b sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 2080 0 0 {name=lq4c sig_type=std_logic lab=QP}
C {lab_pin.sym} 1820 2080 0 0 {name=lq4d sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 2080 0 0 {name=MQPC W=2 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 2050 0 0 {name=lqc00 sig_type=std_logic lab=QP}
C {lab_pin.sym} 2020 2110 0 0 {name=lqc01 sig_type=std_logic lab=QPC}
C {lab_pin.sym} 1980 2080 0 0 {name=lqc02 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2020 2080 0 0 {name=lqc03 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 2080 0 0 {name=MPQSC W=2 L=8 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 2110 0 0 {name=lqc10 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 2220 2050 0 0 {name=lqc11 sig_type=std_logic lab=QSC}
C {lab_pin.sym} 2180 2080 0 0 {name=lqc12 sig_type=std_logic lab=PC}
C {lab_pin.sym} 2220 2080 0 0 {name=lqc13 sig_type=std_logic lab=VDD}
T {Divider and integrator} -20 2160 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 2280 0 0 {name=RA L=2035 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 2250 0 0 {name=l291 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 0 2310 0 0 {name=l292 sig_type=std_logic lab=SD}
C {lab_pin.sym} -20 2280 0 0 {name=l293 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 2280 0 0 {name=RB L=2035 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 200 2250 0 0 {name=l294 sig_type=std_logic lab=SD}
C {lab_pin.sym} 200 2310 0 0 {name=l295 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 2280 0 0 {name=l296 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 2280 0 0 {name=R2 L=5428 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 2250 0 0 {name=l297 sig_type=std_logic lab=SD}
C {lab_pin.sym} 400 2310 0 0 {name=l298 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 380 2280 0 0 {name=l299 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2280 0 0 {name=C2 model=cap_mim_m3_1 W=28 L=28 MF=8 spiceprefix=X}
C {lab_pin.sym} 600 2250 0 0 {name=l300 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 600 2310 0 0 {name=l301 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -300 40 0 0 {name=p2 lab=SENSE}
C {opin.sym} -300 80 0 0 {name=p3 lab=VB}
C {opin.sym} -300 120 0 0 {name=p4 lab=VB1}
C {opin.sym} -300 160 0 0 {name=p5 lab=NB}
C {opin.sym} -300 200 0 0 {name=p6 lab=PB}
C {opin.sym} -300 240 0 0 {name=p7 lab=VINT}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VSS}
