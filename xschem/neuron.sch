v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Synapses, held off during the own spike} -20 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=MSYNSW W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=S1}
C {lab_pin.sym} 220 30 0 0 {name=l6 sig_type=std_logic lab=S1G}
C {lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=IN}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MKICK W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=S2}
C {lab_pin.sym} 420 -30 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MKICKSW W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=S2}
C {lab_pin.sym} 620 30 0 0 {name=l14 sig_type=std_logic lab=S2G}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=KICK}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MSYNEN W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l153 sig_type=std_logic lab=S1G}
C {lab_pin.sym} 820 30 0 0 {name=l154 sig_type=std_logic lab=MEM}
C {lab_pin.sym} 780 0 0 0 {name=l155 sig_type=std_logic lab=SPKB}
C {lab_pin.sym} 820 0 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 0 0 0 {name=MKICKEN W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l157 sig_type=std_logic lab=S2G}
C {lab_pin.sym} 1020 30 0 0 {name=l158 sig_type=std_logic lab=MEM}
C {lab_pin.sym} 980 0 0 0 {name=l159 sig_type=std_logic lab=SPKB}
C {lab_pin.sym} 1020 0 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {Leak transconductor and sink IDOWN} -20 130 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 250 0 0 {name=MLA W=0.42 L=4 nf=1 mult=8 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 280 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 220 0 0 {name=l30 sig_type=std_logic lab=LT}
C {lab_pin.sym} 580 250 0 0 {name=l31 sig_type=std_logic lab=VB}
C {lab_pin.sym} 620 250 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 250 0 0 {name=MLB W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 280 0 0 {name=l33 sig_type=std_logic lab=MEM}
C {lab_pin.sym} 820 220 0 0 {name=l34 sig_type=std_logic lab=LT}
C {lab_pin.sym} 780 250 0 0 {name=l35 sig_type=std_logic lab=MEM}
C {lab_pin.sym} 820 250 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 250 0 0 {name=MDN1 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l37 sig_type=std_logic lab=MEM}
C {lab_pin.sym} 1020 280 0 0 {name=l38 sig_type=std_logic lab=D1}
C {lab_pin.sym} 980 250 0 0 {name=l39 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1020 250 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 250 0 0 {name=MDN2 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l41 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1220 280 0 0 {name=l42 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1180 250 0 0 {name=l43 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1220 250 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 250 0 0 {name=MDN3 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 220 0 0 {name=l45 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1420 280 0 0 {name=l46 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1380 250 0 0 {name=l47 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1420 250 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 250 0 0 {name=MDN4 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 220 0 0 {name=l49 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1620 280 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 250 0 0 {name=l51 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1620 250 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {M1 stage} -20 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 500 0 0 {name=M1 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l53 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 530 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 500 0 0 {name=l55 sig_type=std_logic lab=MEM}
C {lab_pin.sym} 20 500 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 750 0 0 {name=MLIM1A1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 780 0 0 {name=l57 sig_type=std_logic lab=Y1A1}
C {lab_pin.sym} 20 720 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 750 0 0 {name=l59 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 750 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 750 0 0 {name=MLIM1A2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 780 0 0 {name=l161 sig_type=std_logic lab=Y1A2}
C {lab_pin.sym} 220 720 0 0 {name=l162 sig_type=std_logic lab=Y1A1}
C {lab_pin.sym} 180 750 0 0 {name=l163 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 750 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 750 0 0 {name=MLIM1A3 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 780 0 0 {name=l165 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 420 720 0 0 {name=l166 sig_type=std_logic lab=Y1A2}
C {lab_pin.sym} 380 750 0 0 {name=l167 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 750 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 750 0 0 {name=MLIM1B1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 780 0 0 {name=l169 sig_type=std_logic lab=Y1B1}
C {lab_pin.sym} 620 720 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 750 0 0 {name=l171 sig_type=std_logic lab=PB}
C {lab_pin.sym} 620 750 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 750 0 0 {name=MLIM1B2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 780 0 0 {name=l173 sig_type=std_logic lab=Y1B2}
C {lab_pin.sym} 820 720 0 0 {name=l174 sig_type=std_logic lab=Y1B1}
C {lab_pin.sym} 780 750 0 0 {name=l175 sig_type=std_logic lab=PB}
C {lab_pin.sym} 820 750 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 750 0 0 {name=MLIM1B3 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 780 0 0 {name=l177 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1020 720 0 0 {name=l178 sig_type=std_logic lab=Y1B2}
C {lab_pin.sym} 980 750 0 0 {name=l179 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1020 750 0 0 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 750 0 0 {name=MLIM1C1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 780 0 0 {name=l181 sig_type=std_logic lab=Y1C1}
C {lab_pin.sym} 1220 720 0 0 {name=l182 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 750 0 0 {name=l183 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1220 750 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 750 0 0 {name=MLIM1C2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 780 0 0 {name=l185 sig_type=std_logic lab=Y1C2}
C {lab_pin.sym} 1420 720 0 0 {name=l186 sig_type=std_logic lab=Y1C1}
C {lab_pin.sym} 1380 750 0 0 {name=l187 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1420 750 0 0 {name=l188 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 750 0 0 {name=MLIM1C3 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 780 0 0 {name=l189 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 1620 720 0 0 {name=l190 sig_type=std_logic lab=Y1C2}
C {lab_pin.sym} 1580 750 0 0 {name=l191 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1620 750 0 0 {name=l192 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 500 0 0 {name=MD1A W=0.42 L=1.6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l61 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 470 0 0 {name=l62 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 180 500 0 0 {name=l63 sig_type=std_logic lab=X}
C {lab_pin.sym} 220 500 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 500 0 0 {name=MD1B W=0.42 L=1.6 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l193 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 470 0 0 {name=l194 sig_type=std_logic lab=Y1}
C {lab_pin.sym} 380 500 0 0 {name=l195 sig_type=std_logic lab=X}
C {lab_pin.sym} 420 500 0 0 {name=l196 sig_type=std_logic lab=VDD}
T {M2 stage} 580 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 500 0 0 {name=M2 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l65 sig_type=std_logic lab=SPK}
C {lab_pin.sym} 620 470 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 500 0 0 {name=l67 sig_type=std_logic lab=X}
C {lab_pin.sym} 620 500 0 0 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 500 0 0 {name=MN2 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l69 sig_type=std_logic lab=SPK}
C {lab_pin.sym} 820 530 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 500 0 0 {name=l71 sig_type=std_logic lab=NB}
C {lab_pin.sym} 820 500 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 500 0 0 {name=MD2A W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l73 sig_type=std_logic lab=SPK}
C {lab_pin.sym} 1020 530 0 0 {name=l74 sig_type=std_logic lab=Z0}
C {lab_pin.sym} 980 500 0 0 {name=l75 sig_type=std_logic lab=SPK}
C {lab_pin.sym} 1020 500 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 500 0 0 {name=MD2B W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l77 sig_type=std_logic lab=Z0}
C {lab_pin.sym} 1220 530 0 0 {name=l78 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 1180 500 0 0 {name=l79 sig_type=std_logic lab=Z0}
C {lab_pin.sym} 1220 500 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 500 0 0 {name=MLIM2A W=0.42 L=0.6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 0 {name=l81 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 1420 530 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 500 0 0 {name=l83 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1420 500 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 500 0 0 {name=MLIM2B W=0.42 L=0.6 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 470 0 0 {name=l197 sig_type=std_logic lab=Z1}
C {lab_pin.sym} 1620 530 0 0 {name=l198 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 500 0 0 {name=l199 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1620 500 0 0 {name=l200 sig_type=std_logic lab=VSS}
T {M1 stage limiter, three strings of three in parallel} -20 630 0 0 0.4 0.4 {}
T {Spike buffer, threshold above the diode stack} -20 880 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=MPL1A W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l85 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 970 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l87 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 1000 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 1000 0 0 {name=MPL1B W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l201 sig_type=std_logic lab=P1}
C {lab_pin.sym} 220 970 0 0 {name=l202 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 1000 0 0 {name=l203 sig_type=std_logic lab=PB}
C {lab_pin.sym} 220 1000 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1000 0 0 {name=MPL1C W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l205 sig_type=std_logic lab=P1}
C {lab_pin.sym} 420 970 0 0 {name=l206 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 1000 0 0 {name=l207 sig_type=std_logic lab=PB}
C {lab_pin.sym} 420 1000 0 0 {name=l208 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1000 0 0 {name=MPI1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l89 sig_type=std_logic lab=SPKB}
C {lab_pin.sym} 620 970 0 0 {name=l90 sig_type=std_logic lab=P1}
C {lab_pin.sym} 580 1000 0 0 {name=l91 sig_type=std_logic lab=SPK}
C {lab_pin.sym} 620 1000 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1000 0 0 {name=MNI1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l93 sig_type=std_logic lab=SPKB}
C {lab_pin.sym} 820 1030 0 0 {name=l94 sig_type=std_logic lab=N1}
C {lab_pin.sym} 780 1000 0 0 {name=l95 sig_type=std_logic lab=SPK}
C {lab_pin.sym} 820 1000 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1000 0 0 {name=MNL1A W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l97 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1020 1030 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1000 0 0 {name=l99 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1020 1000 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 1000 0 0 {name=MNL1B W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l209 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1220 1030 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1000 0 0 {name=l211 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1220 1000 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {Output and sense buffers} -20 1130 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1250 0 0 {name=MPL2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1280 0 0 {name=l101 sig_type=std_logic lab=P2}
C {lab_pin.sym} 20 1220 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1250 0 0 {name=l103 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 1250 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1250 0 0 {name=MNL2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1220 0 0 {name=l105 sig_type=std_logic lab=N2}
C {lab_pin.sym} 220 1280 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1250 0 0 {name=l107 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 1250 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1250 0 0 {name=MPO W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1280 0 0 {name=l109 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 420 1220 0 0 {name=l110 sig_type=std_logic lab=P2}
C {lab_pin.sym} 380 1250 0 0 {name=l111 sig_type=std_logic lab=SPKB}
C {lab_pin.sym} 420 1250 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1250 0 0 {name=MNO W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1220 0 0 {name=l113 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 620 1280 0 0 {name=l114 sig_type=std_logic lab=N2}
C {lab_pin.sym} 580 1250 0 0 {name=l115 sig_type=std_logic lab=SPKB}
C {lab_pin.sym} 620 1250 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1250 0 0 {name=MPS W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1280 0 0 {name=l117 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 820 1220 0 0 {name=l118 sig_type=std_logic lab=P2}
C {lab_pin.sym} 780 1250 0 0 {name=l119 sig_type=std_logic lab=SPKB}
C {lab_pin.sym} 820 1250 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 1250 0 0 {name=MNS W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 0 {name=l121 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 1020 1280 0 0 {name=l122 sig_type=std_logic lab=N2}
C {lab_pin.sym} 980 1250 0 0 {name=l123 sig_type=std_logic lab=SPKB}
C {lab_pin.sym} 1020 1250 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {Pulse buffer, own limiters for the Cfb charge} -20 1380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1500 0 0 {name=MPL3 W=0.42 L=0.5 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l125 sig_type=std_logic lab=P3}
C {lab_pin.sym} 20 1470 0 0 {name=l126 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l127 sig_type=std_logic lab=PB}
C {lab_pin.sym} 20 1500 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1500 0 0 {name=MNL3 W=0.42 L=0.5 nf=1 mult=2 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l129 sig_type=std_logic lab=N3}
C {lab_pin.sym} 220 1530 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 1500 0 0 {name=l131 sig_type=std_logic lab=NB}
C {lab_pin.sym} 220 1500 0 0 {name=l132 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1500 0 0 {name=MPR W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 0 {name=l133 sig_type=std_logic lab=PULSE}
C {lab_pin.sym} 420 1470 0 0 {name=l134 sig_type=std_logic lab=P3}
C {lab_pin.sym} 380 1500 0 0 {name=l135 sig_type=std_logic lab=SPKB}
C {lab_pin.sym} 420 1500 0 0 {name=l136 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1500 0 0 {name=MNR W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l137 sig_type=std_logic lab=PULSE}
C {lab_pin.sym} 620 1530 0 0 {name=l138 sig_type=std_logic lab=N3}
C {lab_pin.sym} 580 1500 0 0 {name=l139 sig_type=std_logic lab=SPKB}
C {lab_pin.sym} 620 1500 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {Reset} 780 1380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1500 0 0 {name=MRSTSW W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 0 {name=l141 sig_type=std_logic lab=MEM}
C {lab_pin.sym} 820 1530 0 0 {name=l142 sig_type=std_logic lab=R1}
C {lab_pin.sym} 780 1500 0 0 {name=l143 sig_type=std_logic lab=PULSE}
C {lab_pin.sym} 820 1500 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {Membrane and feedback} 1180 1380 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1500 0 0 {name=CM model=cap_mim_m3_1 W=15.7 L=15.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l149 sig_type=std_logic lab=MEM}
C {lab_pin.sym} 1200 1530 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1500 0 0 {name=CFB model=cap_mim_m3_1 W=6.8 L=6.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 1470 0 0 {name=l151 sig_type=std_logic lab=MEM}
C {lab_pin.sym} 1400 1530 0 0 {name=l152 sig_type=std_logic lab=PULSE}
T {Timing sources, series strings of unit devices that match the bias reference} 2200 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 0 0 0 {name=MSYNA1 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=lmsyna120-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 30 0 0 {name=lmsyna12030 sig_type=std_logic lab=S1A1}
C {lab_pin.sym} 2180 0 0 0 {name=lmsyna1-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2220 0 0 0 {name=lmsyna1200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=MSYNA2 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=lmsyna220-30 sig_type=std_logic lab=S1A1}
C {lab_pin.sym} 2420 30 0 0 {name=lmsyna22030 sig_type=std_logic lab=S1A2}
C {lab_pin.sym} 2380 0 0 0 {name=lmsyna2-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2420 0 0 0 {name=lmsyna2200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 0 0 0 {name=MSYNA3 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 0 {name=lmsyna320-30 sig_type=std_logic lab=S1A2}
C {lab_pin.sym} 2620 30 0 0 {name=lmsyna32030 sig_type=std_logic lab=S1A3}
C {lab_pin.sym} 2580 0 0 0 {name=lmsyna3-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2620 0 0 0 {name=lmsyna3200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=MSYNA4 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=lmsyna420-30 sig_type=std_logic lab=S1A3}
C {lab_pin.sym} 2820 30 0 0 {name=lmsyna42030 sig_type=std_logic lab=S1}
C {lab_pin.sym} 2780 0 0 0 {name=lmsyna4-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2820 0 0 0 {name=lmsyna4200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 120 0 0 {name=MSYNB1 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 90 0 0 {name=lmsynb120-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 150 0 0 {name=lmsynb12030 sig_type=std_logic lab=S1B1}
C {lab_pin.sym} 2180 120 0 0 {name=lmsynb1-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2220 120 0 0 {name=lmsynb1200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 120 0 0 {name=MSYNB2 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 90 0 0 {name=lmsynb220-30 sig_type=std_logic lab=S1B1}
C {lab_pin.sym} 2420 150 0 0 {name=lmsynb22030 sig_type=std_logic lab=S1B2}
C {lab_pin.sym} 2380 120 0 0 {name=lmsynb2-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2420 120 0 0 {name=lmsynb2200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 120 0 0 {name=MSYNB3 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 90 0 0 {name=lmsynb320-30 sig_type=std_logic lab=S1B2}
C {lab_pin.sym} 2620 150 0 0 {name=lmsynb32030 sig_type=std_logic lab=S1B3}
C {lab_pin.sym} 2580 120 0 0 {name=lmsynb3-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2620 120 0 0 {name=lmsynb3200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 120 0 0 {name=MSYNB4 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 90 0 0 {name=lmsynb420-30 sig_type=std_logic lab=S1B3}
C {lab_pin.sym} 2820 150 0 0 {name=lmsynb42030 sig_type=std_logic lab=S1}
C {lab_pin.sym} 2780 120 0 0 {name=lmsynb4-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2820 120 0 0 {name=lmsynb4200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 240 0 0 {name=MSYNC1 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 210 0 0 {name=lmsync120-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 270 0 0 {name=lmsync12030 sig_type=std_logic lab=S1C1}
C {lab_pin.sym} 2180 240 0 0 {name=lmsync1-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2220 240 0 0 {name=lmsync1200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 240 0 0 {name=MSYNC2 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 210 0 0 {name=lmsync220-30 sig_type=std_logic lab=S1C1}
C {lab_pin.sym} 2420 270 0 0 {name=lmsync22030 sig_type=std_logic lab=S1C2}
C {lab_pin.sym} 2380 240 0 0 {name=lmsync2-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2420 240 0 0 {name=lmsync2200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 240 0 0 {name=MSYNC3 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 210 0 0 {name=lmsync320-30 sig_type=std_logic lab=S1C2}
C {lab_pin.sym} 2620 270 0 0 {name=lmsync32030 sig_type=std_logic lab=S1C3}
C {lab_pin.sym} 2580 240 0 0 {name=lmsync3-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2620 240 0 0 {name=lmsync3200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 240 0 0 {name=MSYNC4 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 210 0 0 {name=lmsync420-30 sig_type=std_logic lab=S1C3}
C {lab_pin.sym} 2820 270 0 0 {name=lmsync42030 sig_type=std_logic lab=S1}
C {lab_pin.sym} 2780 240 0 0 {name=lmsync4-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2820 240 0 0 {name=lmsync4200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 360 0 0 {name=MSYND1 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 330 0 0 {name=lmsynd120-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 390 0 0 {name=lmsynd12030 sig_type=std_logic lab=S1D1}
C {lab_pin.sym} 2180 360 0 0 {name=lmsynd1-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2220 360 0 0 {name=lmsynd1200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 360 0 0 {name=MSYND2 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 330 0 0 {name=lmsynd220-30 sig_type=std_logic lab=S1D1}
C {lab_pin.sym} 2420 390 0 0 {name=lmsynd22030 sig_type=std_logic lab=S1D2}
C {lab_pin.sym} 2380 360 0 0 {name=lmsynd2-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2420 360 0 0 {name=lmsynd2200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 360 0 0 {name=MSYND3 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 330 0 0 {name=lmsynd320-30 sig_type=std_logic lab=S1D2}
C {lab_pin.sym} 2620 390 0 0 {name=lmsynd32030 sig_type=std_logic lab=S1D3}
C {lab_pin.sym} 2580 360 0 0 {name=lmsynd3-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2620 360 0 0 {name=lmsynd3200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 360 0 0 {name=MSYND4 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 330 0 0 {name=lmsynd420-30 sig_type=std_logic lab=S1D3}
C {lab_pin.sym} 2820 390 0 0 {name=lmsynd42030 sig_type=std_logic lab=S1}
C {lab_pin.sym} 2780 360 0 0 {name=lmsynd4-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2820 360 0 0 {name=lmsynd4200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 600 0 0 {name=MLTA1 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 570 0 0 {name=lmlta120-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 630 0 0 {name=lmlta12030 sig_type=std_logic lab=LTA1}
C {lab_pin.sym} 2180 600 0 0 {name=lmlta1-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2220 600 0 0 {name=lmlta1200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 600 0 0 {name=MLTA2 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 570 0 0 {name=lmlta220-30 sig_type=std_logic lab=LTA1}
C {lab_pin.sym} 2420 630 0 0 {name=lmlta22030 sig_type=std_logic lab=LTA2}
C {lab_pin.sym} 2380 600 0 0 {name=lmlta2-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2420 600 0 0 {name=lmlta2200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 600 0 0 {name=MLTA3 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 570 0 0 {name=lmlta320-30 sig_type=std_logic lab=LTA2}
C {lab_pin.sym} 2620 630 0 0 {name=lmlta32030 sig_type=std_logic lab=LTA3}
C {lab_pin.sym} 2580 600 0 0 {name=lmlta3-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2620 600 0 0 {name=lmlta3200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 600 0 0 {name=MLTA4 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=lmlta420-30 sig_type=std_logic lab=LTA3}
C {lab_pin.sym} 2820 630 0 0 {name=lmlta42030 sig_type=std_logic lab=LT}
C {lab_pin.sym} 2780 600 0 0 {name=lmlta4-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2820 600 0 0 {name=lmlta4200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 720 0 0 {name=MLTB1 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 690 0 0 {name=lmltb120-30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 750 0 0 {name=lmltb12030 sig_type=std_logic lab=LTB1}
C {lab_pin.sym} 2180 720 0 0 {name=lmltb1-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2220 720 0 0 {name=lmltb1200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 720 0 0 {name=MLTB2 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 690 0 0 {name=lmltb220-30 sig_type=std_logic lab=LTB1}
C {lab_pin.sym} 2420 750 0 0 {name=lmltb22030 sig_type=std_logic lab=LTB2}
C {lab_pin.sym} 2380 720 0 0 {name=lmltb2-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2420 720 0 0 {name=lmltb2200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 720 0 0 {name=MLTB3 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 690 0 0 {name=lmltb320-30 sig_type=std_logic lab=LTB2}
C {lab_pin.sym} 2620 750 0 0 {name=lmltb32030 sig_type=std_logic lab=LTB3}
C {lab_pin.sym} 2580 720 0 0 {name=lmltb3-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2620 720 0 0 {name=lmltb3200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 720 0 0 {name=MLTB4 W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 690 0 0 {name=lmltb420-30 sig_type=std_logic lab=LTB3}
C {lab_pin.sym} 2820 750 0 0 {name=lmltb42030 sig_type=std_logic lab=LT}
C {lab_pin.sym} 2780 720 0 0 {name=lmltb4-200 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2820 720 0 0 {name=lmltb4200 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 900 0 0 {name=MRSTA1 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 870 0 0 {name=lmrsta120-30 sig_type=std_logic lab=R1}
C {lab_pin.sym} 2220 930 0 0 {name=lmrsta12030 sig_type=std_logic lab=R1A1}
C {lab_pin.sym} 2180 900 0 0 {name=lmrsta1-200 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2220 900 0 0 {name=lmrsta1200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 900 0 0 {name=MRSTA2 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 870 0 0 {name=lmrsta220-30 sig_type=std_logic lab=R1A1}
C {lab_pin.sym} 2420 930 0 0 {name=lmrsta22030 sig_type=std_logic lab=R1A2}
C {lab_pin.sym} 2380 900 0 0 {name=lmrsta2-200 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2420 900 0 0 {name=lmrsta2200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 900 0 0 {name=MRSTA3 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 870 0 0 {name=lmrsta320-30 sig_type=std_logic lab=R1A2}
C {lab_pin.sym} 2620 930 0 0 {name=lmrsta32030 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 900 0 0 {name=lmrsta3-200 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2620 900 0 0 {name=lmrsta3200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 1020 0 0 {name=MRSTB1 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 990 0 0 {name=lmrstb120-30 sig_type=std_logic lab=R1}
C {lab_pin.sym} 2220 1050 0 0 {name=lmrstb12030 sig_type=std_logic lab=R1B1}
C {lab_pin.sym} 2180 1020 0 0 {name=lmrstb1-200 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2220 1020 0 0 {name=lmrstb1200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1020 0 0 {name=MRSTB2 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 990 0 0 {name=lmrstb220-30 sig_type=std_logic lab=R1B1}
C {lab_pin.sym} 2420 1050 0 0 {name=lmrstb22030 sig_type=std_logic lab=R1B2}
C {lab_pin.sym} 2380 1020 0 0 {name=lmrstb2-200 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2420 1020 0 0 {name=lmrstb2200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 1020 0 0 {name=MRSTB3 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 990 0 0 {name=lmrstb320-30 sig_type=std_logic lab=R1B2}
C {lab_pin.sym} 2620 1050 0 0 {name=lmrstb32030 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 1020 0 0 {name=lmrstb3-200 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2620 1020 0 0 {name=lmrstb3200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 1140 0 0 {name=MRSTC1 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1110 0 0 {name=lmrstc120-30 sig_type=std_logic lab=R1}
C {lab_pin.sym} 2220 1170 0 0 {name=lmrstc12030 sig_type=std_logic lab=R1C1}
C {lab_pin.sym} 2180 1140 0 0 {name=lmrstc1-200 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2220 1140 0 0 {name=lmrstc1200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1140 0 0 {name=MRSTC2 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 1110 0 0 {name=lmrstc220-30 sig_type=std_logic lab=R1C1}
C {lab_pin.sym} 2420 1170 0 0 {name=lmrstc22030 sig_type=std_logic lab=R1C2}
C {lab_pin.sym} 2380 1140 0 0 {name=lmrstc2-200 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2420 1140 0 0 {name=lmrstc2200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 1140 0 0 {name=MRSTC3 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 1110 0 0 {name=lmrstc320-30 sig_type=std_logic lab=R1C2}
C {lab_pin.sym} 2620 1170 0 0 {name=lmrstc32030 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 1140 0 0 {name=lmrstc3-200 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2620 1140 0 0 {name=lmrstc3200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 1260 0 0 {name=MRSTD1 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2220 1230 0 0 {name=lmrstd120-30 sig_type=std_logic lab=R1}
C {lab_pin.sym} 2220 1290 0 0 {name=lmrstd12030 sig_type=std_logic lab=R1D1}
C {lab_pin.sym} 2180 1260 0 0 {name=lmrstd1-200 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2220 1260 0 0 {name=lmrstd1200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1260 0 0 {name=MRSTD2 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 0 {name=lmrstd220-30 sig_type=std_logic lab=R1D1}
C {lab_pin.sym} 2420 1290 0 0 {name=lmrstd22030 sig_type=std_logic lab=R1D2}
C {lab_pin.sym} 2380 1260 0 0 {name=lmrstd2-200 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2420 1260 0 0 {name=lmrstd2200 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 1260 0 0 {name=MRSTD3 W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 1230 0 0 {name=lmrstd320-30 sig_type=std_logic lab=R1D2}
C {lab_pin.sym} 2620 1290 0 0 {name=lmrstd32030 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 1260 0 0 {name=lmrstd3-200 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2620 1260 0 0 {name=lmrstd3200 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {ipin.sym} -300 40 0 0 {name=p2 lab=KICK}
C {opin.sym} -300 80 0 0 {name=p3 lab=OUT}
C {opin.sym} -300 120 0 0 {name=p4 lab=SENSE}
C {ipin.sym} -300 160 0 0 {name=p5 lab=VB}
C {ipin.sym} -300 200 0 0 {name=p6 lab=NB}
C {ipin.sym} -300 240 0 0 {name=p7 lab=PB}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -300 320 0 0 {name=p9 lab=VSS}
