v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Window comparator} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 -40 0 0 {name=p5 lab=NB}
C {ipin.sym} -600 0 0 0 {name=p6 lab=HI}
C {opin.sym} -600 40 0 0 {name=p7 lab=OUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1 L=1 W=60 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=DIODE}
C {lab_pin.sym} 20 230 0 1 {name=l2 lab=TAIL}
C {lab_pin.sym} -20 200 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=VSS}
T {60 um2 for 1.0 mV offset sigma. Wide, not long, to stay in weak inversion} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M2 L=1 W=60 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 170 0 1 {name=l5 lab=X}
C {lab_pin.sym} 420 230 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 380 200 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=VSS}
T {matches M1} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M3 L=1.5 W=15 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=VIN}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=DIODE}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=DIODE}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VIN}
T {lvt keeps DIODE above TAIL at 1.62 V, ss, -40 C. W/L = 10 holds its gm to 0.32 to 0.41 of the pair's, which cuts its share of the offset. The small area keeps the DIODE pole fast} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M4 L=1.5 W=15 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=VIN}
C {lab_pin.sym} 420 30 0 1 {name=l14 lab=X}
C {lab_pin.sym} 380 0 0 0 {name=l15 lab=DIODE}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=VIN}
T {matches M3} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M5_1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 20 830 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l19 lab=NB}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {22 copies of the NB unit for 20 uA, since each loses 10% at the low drain voltage of TAIL. Wider fingers mirror 1.5 times high at ss, -40 C} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=M5_2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 770 0 1 {name=l21 lab=TAIL}
C {lab_pin.sym} 120 830 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 80 800 0 0 {name=l23 lab=NB}
C {lab_pin.sym} 120 800 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=M5_3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 770 0 1 {name=l25 lab=TAIL}
C {lab_pin.sym} 220 830 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 180 800 0 0 {name=l27 lab=NB}
C {lab_pin.sym} 220 800 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M5_4 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 770 0 1 {name=l29 lab=TAIL}
C {lab_pin.sym} 320 830 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 280 800 0 0 {name=l31 lab=NB}
C {lab_pin.sym} 320 800 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=M5_5 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 770 0 1 {name=l33 lab=TAIL}
C {lab_pin.sym} 420 830 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 380 800 0 0 {name=l35 lab=NB}
C {lab_pin.sym} 420 800 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=M5_6 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 770 0 1 {name=l37 lab=TAIL}
C {lab_pin.sym} 520 830 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 480 800 0 0 {name=l39 lab=NB}
C {lab_pin.sym} 520 800 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M5_7 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 770 0 1 {name=l41 lab=TAIL}
C {lab_pin.sym} 620 830 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 580 800 0 0 {name=l43 lab=NB}
C {lab_pin.sym} 620 800 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=M5_8 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 770 0 1 {name=l45 lab=TAIL}
C {lab_pin.sym} 720 830 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 680 800 0 0 {name=l47 lab=NB}
C {lab_pin.sym} 720 800 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M5_9 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 770 0 1 {name=l49 lab=TAIL}
C {lab_pin.sym} 820 830 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 780 800 0 0 {name=l51 lab=NB}
C {lab_pin.sym} 820 800 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=M5_10 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 770 0 1 {name=l53 lab=TAIL}
C {lab_pin.sym} 920 830 0 1 {name=l54 lab=VSS}
C {lab_pin.sym} 880 800 0 0 {name=l55 lab=NB}
C {lab_pin.sym} 920 800 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M5_11 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 770 0 1 {name=l57 lab=TAIL}
C {lab_pin.sym} 1020 830 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 980 800 0 0 {name=l59 lab=NB}
C {lab_pin.sym} 1020 800 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M5_12 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 870 0 1 {name=l61 lab=TAIL}
C {lab_pin.sym} 20 930 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} -20 900 0 0 {name=l63 lab=NB}
C {lab_pin.sym} 20 900 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 900 0 0 {name=M5_13 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 870 0 1 {name=l65 lab=TAIL}
C {lab_pin.sym} 120 930 0 1 {name=l66 lab=VSS}
C {lab_pin.sym} 80 900 0 0 {name=l67 lab=NB}
C {lab_pin.sym} 120 900 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M5_14 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 870 0 1 {name=l69 lab=TAIL}
C {lab_pin.sym} 220 930 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 180 900 0 0 {name=l71 lab=NB}
C {lab_pin.sym} 220 900 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M5_15 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 870 0 1 {name=l73 lab=TAIL}
C {lab_pin.sym} 320 930 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 280 900 0 0 {name=l75 lab=NB}
C {lab_pin.sym} 320 900 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M5_16 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 870 0 1 {name=l77 lab=TAIL}
C {lab_pin.sym} 420 930 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 380 900 0 0 {name=l79 lab=NB}
C {lab_pin.sym} 420 900 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=M5_17 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 870 0 1 {name=l81 lab=TAIL}
C {lab_pin.sym} 520 930 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 480 900 0 0 {name=l83 lab=NB}
C {lab_pin.sym} 520 900 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M5_18 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 870 0 1 {name=l85 lab=TAIL}
C {lab_pin.sym} 620 930 0 1 {name=l86 lab=VSS}
C {lab_pin.sym} 580 900 0 0 {name=l87 lab=NB}
C {lab_pin.sym} 620 900 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=M5_19 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 870 0 1 {name=l89 lab=TAIL}
C {lab_pin.sym} 720 930 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 680 900 0 0 {name=l91 lab=NB}
C {lab_pin.sym} 720 900 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M5_20 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 870 0 1 {name=l93 lab=TAIL}
C {lab_pin.sym} 820 930 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 780 900 0 0 {name=l95 lab=NB}
C {lab_pin.sym} 820 900 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M5_21 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 870 0 1 {name=l97 lab=TAIL}
C {lab_pin.sym} 920 930 0 1 {name=l98 lab=VSS}
C {lab_pin.sym} 880 900 0 0 {name=l99 lab=NB}
C {lab_pin.sym} 920 900 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=M5_22 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 870 0 1 {name=l101 lab=TAIL}
C {lab_pin.sym} 1020 930 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 980 900 0 0 {name=l103 lab=NB}
C {lab_pin.sym} 1020 900 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M6_1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1070 0 1 {name=l105 lab=SPLIT}
C {lab_pin.sym} 20 1130 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} -20 1100 0 0 {name=l107 lab=NB}
C {lab_pin.sym} 20 1100 0 1 {name=l108 lab=VSS}
T {20 uA more while HI is high} 60 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=M6_2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1070 0 1 {name=l109 lab=SPLIT}
C {lab_pin.sym} 120 1130 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 80 1100 0 0 {name=l111 lab=NB}
C {lab_pin.sym} 120 1100 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1100 0 0 {name=M6_3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 1070 0 1 {name=l113 lab=SPLIT}
C {lab_pin.sym} 220 1130 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 180 1100 0 0 {name=l115 lab=NB}
C {lab_pin.sym} 220 1100 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=M6_4 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1070 0 1 {name=l117 lab=SPLIT}
C {lab_pin.sym} 320 1130 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 280 1100 0 0 {name=l119 lab=NB}
C {lab_pin.sym} 320 1100 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=M6_5 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1070 0 1 {name=l121 lab=SPLIT}
C {lab_pin.sym} 420 1130 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 380 1100 0 0 {name=l123 lab=NB}
C {lab_pin.sym} 420 1100 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1100 0 0 {name=M6_6 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1070 0 1 {name=l125 lab=SPLIT}
C {lab_pin.sym} 520 1130 0 1 {name=l126 lab=VSS}
C {lab_pin.sym} 480 1100 0 0 {name=l127 lab=NB}
C {lab_pin.sym} 520 1100 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1100 0 0 {name=M6_7 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1070 0 1 {name=l129 lab=SPLIT}
C {lab_pin.sym} 620 1130 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 580 1100 0 0 {name=l131 lab=NB}
C {lab_pin.sym} 620 1100 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1100 0 0 {name=M6_8 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 1070 0 1 {name=l133 lab=SPLIT}
C {lab_pin.sym} 720 1130 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 680 1100 0 0 {name=l135 lab=NB}
C {lab_pin.sym} 720 1100 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=M6_9 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1070 0 1 {name=l137 lab=SPLIT}
C {lab_pin.sym} 820 1130 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 780 1100 0 0 {name=l139 lab=NB}
C {lab_pin.sym} 820 1100 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=M6_10 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1070 0 1 {name=l141 lab=SPLIT}
C {lab_pin.sym} 920 1130 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 880 1100 0 0 {name=l143 lab=NB}
C {lab_pin.sym} 920 1100 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1100 0 0 {name=M6_11 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1070 0 1 {name=l145 lab=SPLIT}
C {lab_pin.sym} 1020 1130 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 980 1100 0 0 {name=l147 lab=NB}
C {lab_pin.sym} 1020 1100 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M6_12 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 1 {name=l149 lab=SPLIT}
C {lab_pin.sym} 20 1230 0 1 {name=l150 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l151 lab=NB}
C {lab_pin.sym} 20 1200 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 1200 0 0 {name=M6_13 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1170 0 1 {name=l153 lab=SPLIT}
C {lab_pin.sym} 120 1230 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 80 1200 0 0 {name=l155 lab=NB}
C {lab_pin.sym} 120 1200 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=M6_14 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 1170 0 1 {name=l157 lab=SPLIT}
C {lab_pin.sym} 220 1230 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 180 1200 0 0 {name=l159 lab=NB}
C {lab_pin.sym} 220 1200 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M6_15 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1170 0 1 {name=l161 lab=SPLIT}
C {lab_pin.sym} 320 1230 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 280 1200 0 0 {name=l163 lab=NB}
C {lab_pin.sym} 320 1200 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M6_16 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1170 0 1 {name=l165 lab=SPLIT}
C {lab_pin.sym} 420 1230 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 380 1200 0 0 {name=l167 lab=NB}
C {lab_pin.sym} 420 1200 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=M6_17 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1170 0 1 {name=l169 lab=SPLIT}
C {lab_pin.sym} 520 1230 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 480 1200 0 0 {name=l171 lab=NB}
C {lab_pin.sym} 520 1200 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M6_18 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1170 0 1 {name=l173 lab=SPLIT}
C {lab_pin.sym} 620 1230 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 580 1200 0 0 {name=l175 lab=NB}
C {lab_pin.sym} 620 1200 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=M6_19 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 1170 0 1 {name=l177 lab=SPLIT}
C {lab_pin.sym} 720 1230 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 680 1200 0 0 {name=l179 lab=NB}
C {lab_pin.sym} 720 1200 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M6_20 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1170 0 1 {name=l181 lab=SPLIT}
C {lab_pin.sym} 820 1230 0 1 {name=l182 lab=VSS}
C {lab_pin.sym} 780 1200 0 0 {name=l183 lab=NB}
C {lab_pin.sym} 820 1200 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M6_21 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1170 0 1 {name=l185 lab=SPLIT}
C {lab_pin.sym} 920 1230 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 880 1200 0 0 {name=l187 lab=NB}
C {lab_pin.sym} 920 1200 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=M6_22 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1170 0 1 {name=l189 lab=SPLIT}
C {lab_pin.sym} 1020 1230 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 980 1200 0 0 {name=l191 lab=NB}
C {lab_pin.sym} 1020 1200 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 220 0 1 {name=l193 lab=TAIL}
C {lab_pin.sym} 620 280 0 1 {name=l194 lab=SPLIT}
C {lab_pin.sym} 580 250 0 0 {name=l195 lab=HI}
C {lab_pin.sym} 620 250 0 1 {name=l196 lab=VSS}
T {switch, a few mV at 20 uA} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 170 0 1 {name=l197 lab=D2}
C {lab_pin.sym} 820 230 0 1 {name=l198 lab=T2}
C {lab_pin.sym} 780 200 0 0 {name=l199 lab=DIODE}
C {lab_pin.sym} 820 200 0 1 {name=l200 lab=VSS}
T {second stage trips at X = DIODE in every corner} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 200 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 170 0 1 {name=l201 lab=Y}
C {lab_pin.sym} 1120 230 0 1 {name=l202 lab=T2}
C {lab_pin.sym} 1080 200 0 0 {name=l203 lab=X}
C {lab_pin.sym} 1120 200 0 1 {name=l204 lab=VSS}
T {matches M8} 1160 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M10 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l205 lab=VIN}
C {lab_pin.sym} 820 30 0 1 {name=l206 lab=D2}
C {lab_pin.sym} 780 0 0 0 {name=l207 lab=D2}
C {lab_pin.sym} 820 0 0 1 {name=l208 lab=VIN}
T {small, keeps the load on Y low} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=M11 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -30 0 1 {name=l209 lab=VIN}
C {lab_pin.sym} 1120 30 0 1 {name=l210 lab=Y}
C {lab_pin.sym} 1080 0 0 0 {name=l211 lab=D2}
C {lab_pin.sym} 1120 0 0 1 {name=l212 lab=VIN}
T {matches M10} 1160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M12_1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 770 0 1 {name=l213 lab=T2}
C {lab_pin.sym} 1220 830 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 1180 800 0 0 {name=l215 lab=NB}
C {lab_pin.sym} 1220 800 0 1 {name=l216 lab=VSS}
T {4 uA slews Y} 1260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=M12_2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 770 0 1 {name=l217 lab=T2}
C {lab_pin.sym} 1320 830 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 1280 800 0 0 {name=l219 lab=NB}
C {lab_pin.sym} 1320 800 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 800 0 0 {name=M12_3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 770 0 1 {name=l221 lab=T2}
C {lab_pin.sym} 1420 830 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 1380 800 0 0 {name=l223 lab=NB}
C {lab_pin.sym} 1420 800 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M12_4 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 770 0 1 {name=l225 lab=T2}
C {lab_pin.sym} 1520 830 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 1480 800 0 0 {name=l227 lab=NB}
C {lab_pin.sym} 1520 800 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=M13_1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1070 0 1 {name=l229 lab=SPLIT2}
C {lab_pin.sym} 1220 1130 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 1180 1100 0 0 {name=l231 lab=NB}
C {lab_pin.sym} 1220 1100 0 1 {name=l232 lab=VSS}
T {4 uA more while HI is high} 1260 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1100 0 0 {name=M13_2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 1070 0 1 {name=l233 lab=SPLIT2}
C {lab_pin.sym} 1320 1130 0 1 {name=l234 lab=VSS}
C {lab_pin.sym} 1280 1100 0 0 {name=l235 lab=NB}
C {lab_pin.sym} 1320 1100 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1100 0 0 {name=M13_3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 1070 0 1 {name=l237 lab=SPLIT2}
C {lab_pin.sym} 1420 1130 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 1380 1100 0 0 {name=l239 lab=NB}
C {lab_pin.sym} 1420 1100 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=M13_4 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1070 0 1 {name=l241 lab=SPLIT2}
C {lab_pin.sym} 1520 1130 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 1480 1100 0 0 {name=l243 lab=NB}
C {lab_pin.sym} 1520 1100 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 250 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 220 0 1 {name=l245 lab=T2}
C {lab_pin.sym} 1320 280 0 1 {name=l246 lab=SPLIT2}
C {lab_pin.sym} 1280 250 0 0 {name=l247 lab=HI}
C {lab_pin.sym} 1320 250 0 1 {name=l248 lab=VSS}
T {switch} 1360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M15 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 1 {name=l249 lab=DIODE}
C {lab_pin.sym} 1420 30 0 1 {name=l250 lab=X}
C {lab_pin.sym} 1380 0 0 0 {name=l251 lab=Y}
C {lab_pin.sym} 1420 0 0 1 {name=l252 lab=VSS}
T {clamp, feeds X from DIODE once Y is high. Its drain on DIODE halves the current it must carry, and W = 4 offsets the body effect} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 0 0 {name=M16 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 170 0 1 {name=l253 lab=X}
C {lab_pin.sym} 1420 230 0 1 {name=l254 lab=VSS}
C {lab_pin.sym} 1380 200 0 0 {name=l255 lab=Y}
C {lab_pin.sym} 1420 200 0 1 {name=l256 lab=X}
T {clamp, stops X rising once Y is low. Body on X for a low threshold} 1460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=M17 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 -30 0 1 {name=l257 lab=VIN}
C {lab_pin.sym} 1720 30 0 1 {name=l258 lab=Z}
C {lab_pin.sym} 1680 0 0 0 {name=l259 lab=Y}
C {lab_pin.sym} 1720 0 0 1 {name=l260 lab=VIN}
T {lvt at 2 uA, so Z switches close to the Y level where the second stage balances} 1760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1400 0 0 {name=M18_1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 1370 0 1 {name=l261 lab=Z}
C {lab_pin.sym} 1720 1430 0 1 {name=l262 lab=VSS}
C {lab_pin.sym} 1680 1400 0 0 {name=l263 lab=NB}
C {lab_pin.sym} 1720 1400 0 1 {name=l264 lab=VSS}
T {2 uA bounds the current while Y rests low} 1760 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=M18_2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1370 0 1 {name=l265 lab=Z}
C {lab_pin.sym} 1820 1430 0 1 {name=l266 lab=VSS}
C {lab_pin.sym} 1780 1400 0 0 {name=l267 lab=NB}
C {lab_pin.sym} 1820 1400 0 1 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 170 0 1 {name=l269 lab=Z}
C {lab_pin.sym} 2020 230 0 1 {name=l270 lab=HOLD}
C {lab_pin.sym} 1980 200 0 0 {name=l271 lab=ZB}
C {lab_pin.sym} 2020 200 0 1 {name=l272 lab=VSS}
T {switch} 2060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1700 0 0 {name=M20_1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1670 0 1 {name=l273 lab=HOLD}
C {lab_pin.sym} 2020 1730 0 1 {name=l274 lab=VSS}
C {lab_pin.sym} 1980 1700 0 0 {name=l275 lab=NB}
C {lab_pin.sym} 2020 1700 0 1 {name=l276 lab=VSS}
T {1 uA more while Z is low gives the hysteresis and the snap} 2060 1690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -30 0 1 {name=l277 lab=VIN}
C {lab_pin.sym} 2320 30 0 1 {name=l278 lab=ZB}
C {lab_pin.sym} 2280 0 0 0 {name=l279 lab=Z}
C {lab_pin.sym} 2320 0 0 1 {name=l280 lab=VIN}
T {minimum size, Z swings rail to rail} 2360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 170 0 1 {name=l281 lab=ZB}
C {lab_pin.sym} 2320 230 0 1 {name=l282 lab=VSS}
C {lab_pin.sym} 2280 200 0 0 {name=l283 lab=Z}
C {lab_pin.sym} 2320 200 0 1 {name=l284 lab=VSS}
T {minimum size} 2360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M23 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 -30 0 1 {name=l285 lab=VIN}
C {lab_pin.sym} 2620 30 0 1 {name=l286 lab=OUT}
C {lab_pin.sym} 2580 0 0 0 {name=l287 lab=ZB}
C {lab_pin.sym} 2620 0 0 1 {name=l288 lab=VIN}
T {drives three inv_1 loads in under 0.3 ns} 2660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 200 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 170 0 1 {name=l289 lab=OUT}
C {lab_pin.sym} 2620 230 0 1 {name=l290 lab=VSS}
C {lab_pin.sym} 2580 200 0 0 {name=l291 lab=ZB}
C {lab_pin.sym} 2620 200 0 1 {name=l292 lab=VSS}
T {half of M23 for equal edges} 2660 190 0 0 0.2 0.2 {}
