v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {neuron.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 -80 0 0 {name=l1 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -100 -40 0 0 {name=l2 sig_type=std_logic lab=KICK}
C {lab_pin.sym} -100 0 0 0 {name=l3 sig_type=std_logic lab=VB1}
C {lab_pin.sym} -100 40 0 0 {name=l4 sig_type=std_logic lab=NB}
C {lab_pin.sym} -100 80 0 0 {name=l5 sig_type=std_logic lab=PB}
C {lab_pin.sym} 100 -40 0 0 {name=l6 sig_type=std_logic lab=OUT1}
C {lab_pin.sym} 100 40 0 0 {name=l7 sig_type=std_logic lab=SENSE1}
C {lab_pin.sym} 0 -140 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 140 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {neuron.sym} 400 0 0 0 {name=x2}
C {lab_pin.sym} 300 -80 0 0 {name=l10 sig_type=std_logic lab=SENSE1}
C {lab_pin.sym} 300 -40 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 0 0 0 {name=l12 sig_type=std_logic lab=VB}
C {lab_pin.sym} 300 40 0 0 {name=l13 sig_type=std_logic lab=NB}
C {lab_pin.sym} 300 80 0 0 {name=l14 sig_type=std_logic lab=PB}
C {lab_pin.sym} 500 -40 0 0 {name=l15 sig_type=std_logic lab=OUT2}
C {lab_pin.sym} 500 40 0 0 {name=l16 sig_type=std_logic lab=SENSE2}
C {lab_pin.sym} 400 -140 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 140 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {neuron.sym} 800 0 0 0 {name=x3}
C {lab_pin.sym} 700 -80 0 0 {name=l19 sig_type=std_logic lab=SENSE2}
C {lab_pin.sym} 700 -40 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 0 0 0 {name=l21 sig_type=std_logic lab=VB}
C {lab_pin.sym} 700 40 0 0 {name=l22 sig_type=std_logic lab=NB}
C {lab_pin.sym} 700 80 0 0 {name=l23 sig_type=std_logic lab=PB}
C {lab_pin.sym} 900 -40 0 0 {name=l24 sig_type=std_logic lab=OUT3}
C {lab_pin.sym} 900 40 0 0 {name=l25 sig_type=std_logic lab=SENSE3}
C {lab_pin.sym} 800 -140 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 140 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {neuron.sym} 1200 0 0 0 {name=x4}
C {lab_pin.sym} 1100 -80 0 0 {name=l28 sig_type=std_logic lab=SENSE3}
C {lab_pin.sym} 1100 -40 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 0 0 0 {name=l30 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1100 40 0 0 {name=l31 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1100 80 0 0 {name=l32 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1300 -40 0 0 {name=l33 sig_type=std_logic lab=OUT4}
C {lab_pin.sym} 1300 40 0 0 {name=l34 sig_type=std_logic lab=SENSE4}
C {lab_pin.sym} 1200 -140 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 140 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {neuron.sym} 1600 0 0 0 {name=x5}
C {lab_pin.sym} 1500 -80 0 0 {name=l37 sig_type=std_logic lab=SENSE4}
C {lab_pin.sym} 1500 -40 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 0 0 0 {name=l39 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1500 40 0 0 {name=l40 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1500 80 0 0 {name=l41 sig_type=std_logic lab=PB}
C {lab_pin.sym} 1700 -40 0 0 {name=l42 sig_type=std_logic lab=OUT5}
C {lab_pin.sym} 1700 40 0 0 {name=l43 sig_type=std_logic lab=SENSE5}
C {lab_pin.sym} 1600 -140 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 140 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {neuron.sym} 2000 0 0 0 {name=x6}
C {lab_pin.sym} 1900 -80 0 0 {name=l46 sig_type=std_logic lab=SENSE5}
C {lab_pin.sym} 1900 -40 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1900 0 0 0 {name=l48 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1900 40 0 0 {name=l49 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1900 80 0 0 {name=l50 sig_type=std_logic lab=PB}
C {lab_pin.sym} 2100 -40 0 0 {name=l51 sig_type=std_logic lab=OUT6}
C {lab_pin.sym} 2100 40 0 0 {name=l52 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 2000 -140 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2000 140 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {ring_bias.sym} 0 500 0 0 {name=xbias}
C {lab_pin.sym} -100 460 0 0 {name=l55 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -100 540 0 0 {name=l56 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 100 420 0 0 {name=l57 sig_type=std_logic lab=VB}
C {lab_pin.sym} 100 460 0 0 {name=l58 sig_type=std_logic lab=VB1}
C {lab_pin.sym} 100 500 0 0 {name=l59 sig_type=std_logic lab=NB}
C {lab_pin.sym} 100 540 0 0 {name=l60 sig_type=std_logic lab=PB}
C {lab_pin.sym} 100 580 0 0 {name=l61 sig_type=std_logic lab=VINT}
C {lab_pin.sym} 0 360 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 640 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=KICK}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUT1}
C {opin.sym} -400 200 0 0 {name=p6 lab=OUT2}
C {opin.sym} -400 240 0 0 {name=p7 lab=OUT3}
C {opin.sym} -400 280 0 0 {name=p8 lab=OUT4}
C {opin.sym} -400 320 0 0 {name=p9 lab=OUT5}
C {opin.sym} -400 360 0 0 {name=p10 lab=OUT6}
