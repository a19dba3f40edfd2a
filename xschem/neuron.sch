v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
W=0.42
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=MEM}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 0 0 0 {name=MLIM1
W=2.1
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 320 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=PB}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MD1
W=0.42
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 -30 0 0 {name=l10 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 0 0 0 {name=M2
W=0.42
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=SPK}
C {lab_pin.sym} 920 -30 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=X}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=MN2
W=0.42
L=16
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=SPK}
C {lab_pin.sym} 1220 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 0 0 0 {name=MD2A
W=0.42
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=SPK}
C {lab_pin.sym} 1520 30 0 0 {name=l22 sig_type=std_logic lab=Z0}
C {lab_pin.sym} 1480 0 0 0 {name=l23 sig_type=std_logic lab=SPK}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 0 0 0 {name=MD2B
W=0.42
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 sig_type=std_logic lab=Z0}
C {lab_pin.sym} 1820 30 0 0 {name=l26 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 1780 0 0 0 {name=l27 sig_type=std_logic lab=Z0}
C {lab_pin.sym} 1820 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MLIM2
W=1.68
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l29 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 20 230 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 200 0 0 {name=l31 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 200 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 200 0 0 {name=MSYN
W=0.42
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 230 0 0 {name=l33 sig_type=std_logic lab=S1}
C {lab_pin.sym} 320 170 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 200 0 0 {name=l35 sig_type=std_logic lab=PB}
C {lab_pin.sym} 320 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 200 0 0 {name=MSYNSW
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l37 sig_type=std_logic lab=S1}
C {lab_pin.sym} 620 230 0 0 {name=l38 sig_type=std_logic lab=MEM}
C {lab_pin.sym} 580 200 0 0 {name=l39 sig_type=std_logic lab=IN}
C {lab_pin.sym} 620 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 200 0 0 {name=MKICK
W=0.42
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 230 0 0 {name=l41 sig_type=std_logic lab=S2}
C {lab_pin.sym} 920 170 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=l43 sig_type=std_logic lab=PB}
C {lab_pin.sym} 920 200 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MKICKSW
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 0 {name=l45 sig_type=std_logic lab=S2}
C {lab_pin.sym} 1220 230 0 0 {name=l46 sig_type=std_logic lab=MEM}
C {lab_pin.sym} 1180 200 0 0 {name=l47 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 1220 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 200 0 0 {name=MLEAK
W=0.42
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1520 170 0 0 {name=l49 sig_type=std_logic lab=MEM}
C {lab_pin.sym} 1520 230 0 0 {name=l50 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1480 200 0 0 {name=l51 sig_type=std_logic lab=VL}
C {lab_pin.sym} 1520 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 200 0 0 {name=MRSTSW
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 170 0 0 {name=l53 sig_type=std_logic lab=MEM}
C {lab_pin.sym} 1820 230 0 0 {name=l54 sig_type=std_logic lab=R1}
C {lab_pin.sym} 1780 200 0 0 {name=l55 sig_type=std_logic lab=PULSE}
C {lab_pin.sym} 1820 200 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MRST
W=1.09
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l57 sig_type=std_logic lab=R1}
C {lab_pin.sym} 20 430 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l59 sig_type=std_logic lab=NB}
C {lab_pin.sym} 20 400 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 400 0 0 {name=MPL1
W=8.4
L=4
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 430 0 0 {name=l61 sig_type=std_logic lab=P1}
C {lab_pin.sym} 320 370 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l63 sig_type=std_logic lab=PB}
C {lab_pin.sym} 320 400 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=MPI1
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 430 0 0 {name=l65 sig_type=std_logic lab=SPKB}
C {lab_pin.sym} 620 370 0 0 {name=l66 sig_type=std_logic lab=P1}
C {lab_pin.sym} 580 400 0 0 {name=l67 sig_type=std_logic lab=SPK}
C {lab_pin.sym} 620 400 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 400 0 0 {name=MNI1
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 370 0 0 {name=l69 sig_type=std_logic lab=SPKB}
C {lab_pin.sym} 920 430 0 0 {name=l70 sig_type=std_logic lab=N1}
C {lab_pin.sym} 880 400 0 0 {name=l71 sig_type=std_logic lab=SPK}
C {lab_pin.sym} 920 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 400 0 0 {name=MNL1
W=8.4
L=4
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 0 {name=l73 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1220 430 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 400 0 0 {name=l75 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1220 400 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 400 0 0 {name=MPL2
W=8.4
L=1
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1520 430 0 0 {name=l77 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1520 370 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 400 0 0 {name=l79 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1520 400 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 400 0 0 {name=MNL2
W=8.4
L=1
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 370 0 0 {name=l81 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1820 430 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 400 0 0 {name=l83 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1820 400 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 600 0 0 {name=MPO
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l85 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 570 0 0 {name=l86 sig_type=std_logic lab=P2}
C {lab_pin.sym} -20 600 0 0 {name=l87 sig_type=std_logic lab=SPKB}
C {lab_pin.sym} 20 600 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 600 0 0 {name=MNO
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 320 570 0 0 {name=l89 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 320 630 0 0 {name=l90 sig_type=std_logic lab=N2}
C {lab_pin.sym} 280 600 0 0 {name=l91 sig_type=std_logic lab=SPKB}
C {lab_pin.sym} 320 600 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=MPS
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 630 0 0 {name=l93 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 620 570 0 0 {name=l94 sig_type=std_logic lab=P2}
C {lab_pin.sym} 580 600 0 0 {name=l95 sig_type=std_logic lab=SPKB}
C {lab_pin.sym} 620 600 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 600 0 0 {name=MNS
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 920 570 0 0 {name=l97 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 920 630 0 0 {name=l98 sig_type=std_logic lab=N2}
C {lab_pin.sym} 880 600 0 0 {name=l99 sig_type=std_logic lab=SPKB}
C {lab_pin.sym} 920 600 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 600 0 0 {name=MPR
W=0.42
L=0.5
nf=1
mult=1
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 630 0 0 {name=l101 sig_type=std_logic lab=PULSE}
C {lab_pin.sym} 1220 570 0 0 {name=l102 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1180 600 0 0 {name=l103 sig_type=std_logic lab=SPKB}
C {lab_pin.sym} 1220 600 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 600 0 0 {name=MNR
W=0.42
L=0.5
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1520 570 0 0 {name=l105 sig_type=std_logic lab=PULSE}
C {lab_pin.sym} 1520 630 0 0 {name=l106 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1480 600 0 0 {name=l107 sig_type=std_logic lab=SPKB}
C {lab_pin.sym} 1520 600 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=CM model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l109 sig_type=std_logic lab=MEM}
C {lab_pin.sym} 0 930 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=CFB model=cap_mim_m3_1 W=7.5 L=7.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l111 sig_type=std_logic lab=MEM}
C {lab_pin.sym} 300 930 0 0 {name=l112 sig_type=std_logic lab=PULSE}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -300 40 0 0 {name=p2 lab=KICK}
C {opin.sym} -300 80 0 0 {name=p3 lab=OUT}
C {opin.sym} -300 120 0 0 {name=p4 lab=SENSE}
C {ipin.sym} -300 160 0 0 {name=p5 lab=VB}
C {ipin.sym} -300 200 0 0 {name=p6 lab=VL}
C {ipin.sym} -300 240 0 0 {name=p7 lab=NB}
C {ipin.sym} -300 280 0 0 {name=p8 lab=PB}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -300 360 0 0 {name=p10 lab=VSS}
