v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias reference} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=EN}
C {opin.sym} -600 -80 0 0 {name=p4 lab=NB}
C {opin.sym} -600 -40 0 0 {name=p5 lab=PB}
C {opin.sym} -600 0 0 0 {name=p6 lab=READY}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=DRIVE}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=PCORE}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
T {core mirror, matched to MP2} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MP2 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=PCORE}
C {lab_pin.sym} 480 0 0 0 {name=l7 lab=PCORE}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VIN}
T {core mirror diode} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=DRIVE}
C {lab_pin.sym} 1020 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l11 lab=NCORE}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=VSS}
T {weak inversion at 0.4 uA} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN2 L=0.5 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=PCORE}
C {lab_pin.sym} 1520 30 0 1 {name=l14 lab=DEGEN}
C {lab_pin.sym} 1480 0 0 0 {name=l15 lab=NCORE}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSS}
T {eight times MN1, so R1 sees n Vt ln 8} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MN7 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 -30 0 1 {name=l20 lab=PVGS}
C {lab_pin.sym} 2520 30 0 1 {name=l21 lab=NCORE}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=DRIVE}
C {lab_pin.sym} 2520 0 0 1 {name=l23 lab=VSS}
T {follower holds NCORE at the VGS of MN1} 2560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=CDRIVE model=cap_mim_m3_1 W=17 L=17 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l27 lab=DRIVE}
C {lab_pin.sym} 500 330 0 1 {name=l28 lab=VSS}
T {dominant pole of the follower loop. At 17 x 17 MN1 can no longer pull DRIVE below its operating level after the kick while R2 still drains NCORE. At ff, 1.98 V with passives high, 14 x 14 is the edge} 540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 300 0 0 {name=MP7 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 270 0 1 {name=l29 lab=VIN}
C {lab_pin.sym} 1020 330 0 1 {name=l30 lab=PVGS}
C {lab_pin.sym} 980 300 0 0 {name=l31 lab=PVGS}
C {lab_pin.sym} 1020 300 0 1 {name=l32 lab=VIN}
T {VGS/R2 diode, low VT so this stack fits 1.62 V at ss and -40 C} 1060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MP3 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 270 0 1 {name=l33 lab=VIN}
C {lab_pin.sym} 1520 330 0 1 {name=l34 lab=NB}
C {lab_pin.sym} 1480 300 0 0 {name=l35 lab=PCORE}
C {lab_pin.sym} 1520 300 0 1 {name=l36 lab=VIN}
T {PTAT share of IT} 1560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 300 0 0 {name=MP8 L=2 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 270 0 1 {name=l37 lab=VIN}
C {lab_pin.sym} 2020 330 0 1 {name=l38 lab=NB}
C {lab_pin.sym} 1980 300 0 0 {name=l39 lab=PVGS}
C {lab_pin.sym} 2020 300 0 1 {name=l40 lab=VIN}
T {VGS/R2 share of IT, matched to MP7} 2060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 300 0 0 {name=MN3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 270 0 1 {name=l41 lab=NB}
C {lab_pin.sym} 2520 330 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 2480 300 0 0 {name=l43 lab=NB}
C {lab_pin.sym} 2520 300 0 1 {name=l44 lab=VSS}
T {NB unit W=1 L=1 carries 1 uA} 2560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 600 0 0 {name=MP4 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 570 0 1 {name=l49 lab=VIN}
C {lab_pin.sym} 520 630 0 1 {name=l50 lab=PB}
C {lab_pin.sym} 480 600 0 0 {name=l51 lab=PB}
C {lab_pin.sym} 520 600 0 1 {name=l52 lab=VIN}
T {PB diode, long for 1.3% matching to the ladder source, low VT for headroom} 560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=MP5 L=8 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 570 0 1 {name=l53 lab=VIN}
C {lab_pin.sym} 1020 630 0 1 {name=l54 lab=SENSE}
C {lab_pin.sym} 980 600 0 0 {name=l55 lab=PB}
C {lab_pin.sym} 1020 600 0 1 {name=l56 lab=VIN}
T {one PB copy against half an NB unit} 1060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MN5A L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 570 0 1 {name=l57 lab=SENSE}
C {lab_pin.sym} 1520 630 0 1 {name=l58 lab=NSENSE}
C {lab_pin.sym} 1480 600 0 0 {name=l59 lab=NB}
C {lab_pin.sym} 1520 600 0 1 {name=l60 lab=VSS}
T {two NB units in series, half of IT} 1560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MN5B L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 570 0 1 {name=l61 lab=NSENSE}
C {lab_pin.sym} 2020 630 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 1980 600 0 0 {name=l63 lab=NB}
C {lab_pin.sym} 2020 600 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 600 0 0 {name=MP6 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 570 0 1 {name=l65 lab=VIN}
C {lab_pin.sym} 2520 630 0 1 {name=l66 lab=READYB}
C {lab_pin.sym} 2480 600 0 0 {name=l67 lab=SENSE}
C {lab_pin.sym} 2520 600 0 1 {name=l68 lab=VIN}
T {long devices bound crowbar while SENSE moves} 2560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MN6 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 870 0 1 {name=l69 lab=READYB}
C {lab_pin.sym} 20 930 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} -20 900 0 0 {name=l71 lab=SENSE}
C {lab_pin.sym} 20 900 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=MP10 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 870 0 1 {name=l73 lab=VIN}
C {lab_pin.sym} 520 930 0 1 {name=l74 lab=READY}
C {lab_pin.sym} 480 900 0 0 {name=l75 lab=READYB}
C {lab_pin.sym} 520 900 0 1 {name=l76 lab=VIN}
T {output buffer} 560 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 870 0 1 {name=l77 lab=READY}
C {lab_pin.sym} 1020 930 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 980 900 0 0 {name=l79 lab=READYB}
C {lab_pin.sym} 1020 900 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 900 0 0 {name=MP15 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 870 0 1 {name=l81 lab=VIN}
C {lab_pin.sym} 1520 930 0 1 {name=l82 lab=PULL}
C {lab_pin.sym} 1480 900 0 0 {name=l83 lab=ENB}
C {lab_pin.sym} 1520 900 0 1 {name=l84 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MP9 L=10 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 870 0 1 {name=l85 lab=PULL}
C {lab_pin.sym} 2020 930 0 1 {name=l86 lab=KICK}
C {lab_pin.sym} 1980 900 0 0 {name=l87 lab=DRIVE}
C {lab_pin.sym} 2020 900 0 1 {name=l88 lab=VIN}
T {long, on while DRIVE sits low with the core off. Nearly off once DRIVE rises to NCORE plus VGS} 2060 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 900 0 0 {name=MN9 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 870 0 1 {name=l89 lab=KICK}
C {lab_pin.sym} 2520 930 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 2480 900 0 0 {name=l91 lab=NCORE}
C {lab_pin.sym} 2520 900 0 1 {name=l92 lab=VSS}
T {twice MN1, ends the kick once the core conducts} 2560 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN11 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 1 {name=l93 lab=PCORE}
C {lab_pin.sym} 20 1230 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l95 lab=KICK}
C {lab_pin.sym} 20 1200 0 1 {name=l96 lab=VSS}
T {pulls the core mirror on. Start-up holds from W=0.42 L=1 to W=3 L=0.5, this sits in the middle} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1200 0 0 {name=CKICK model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l97 lab=EN}
C {lab_pin.sym} 500 1230 0 1 {name=l98 lab=KICK}
T {couples the EN edge onto KICK for a fast start} 540 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MP11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1170 0 1 {name=l99 lab=VIN}
C {lab_pin.sym} 1020 1230 0 1 {name=l100 lab=ENB}
C {lab_pin.sym} 980 1200 0 0 {name=l101 lab=EN}
C {lab_pin.sym} 1020 1200 0 1 {name=l102 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1170 0 1 {name=l103 lab=ENB}
C {lab_pin.sym} 1520 1230 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 1480 1200 0 0 {name=l105 lab=EN}
C {lab_pin.sym} 1520 1200 0 1 {name=l106 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MP12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1170 0 1 {name=l107 lab=VIN}
C {lab_pin.sym} 2020 1230 0 1 {name=l108 lab=PCORE}
C {lab_pin.sym} 1980 1200 0 0 {name=l109 lab=EN}
C {lab_pin.sym} 2020 1200 0 1 {name=l110 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1200 0 0 {name=MP13 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 1170 0 1 {name=l111 lab=VIN}
C {lab_pin.sym} 2520 1230 0 1 {name=l112 lab=PVGS}
C {lab_pin.sym} 2480 1200 0 0 {name=l113 lab=EN}
C {lab_pin.sym} 2520 1200 0 1 {name=l114 lab=VIN}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MP14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1470 0 1 {name=l115 lab=VIN}
C {lab_pin.sym} 20 1530 0 1 {name=l116 lab=PB}
C {lab_pin.sym} -20 1500 0 0 {name=l117 lab=EN}
C {lab_pin.sym} 20 1500 0 1 {name=l118 lab=VIN}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=MN13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1470 0 1 {name=l119 lab=NB}
C {lab_pin.sym} 520 1530 0 1 {name=l120 lab=VSS}
C {lab_pin.sym} 480 1500 0 0 {name=l121 lab=ENB}
C {lab_pin.sym} 520 1500 0 1 {name=l122 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1500 0 0 {name=MN14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1470 0 1 {name=l123 lab=NCORE}
C {lab_pin.sym} 1020 1530 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 980 1500 0 0 {name=l125 lab=ENB}
C {lab_pin.sym} 1020 1500 0 1 {name=l126 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MN15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1470 0 1 {name=l127 lab=DRIVE}
C {lab_pin.sym} 1520 1530 0 1 {name=l128 lab=VSS}
C {lab_pin.sym} 1480 1500 0 0 {name=l129 lab=ENB}
C {lab_pin.sym} 1520 1500 0 1 {name=l130 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MN16 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1470 0 1 {name=l131 lab=KICK}
C {lab_pin.sym} 2020 1530 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 1980 1500 0 0 {name=l133 lab=ENB}
C {lab_pin.sym} 2020 1500 0 1 {name=l134 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1500 0 0 {name=MN17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 1470 0 1 {name=l135 lab=SENSE}
C {lab_pin.sym} 2520 1530 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 2480 1500 0 0 {name=l137 lab=ENB}
C {lab_pin.sym} 2520 1500 0 1 {name=l138 lab=VSS}
T {narrow, to keep NCORE light. VGS/R2 falls with temperature and cancels the PTAT slope of the string current} 60 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2100 0 0 {name=MP19 L=2 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2070 0 1 {name=l151 lab=VIN}
C {lab_pin.sym} 20 2130 0 1 {name=l152 lab=KICK}
C {lab_pin.sym} -20 2100 0 0 {name=l153 lab=PVGS}
C {lab_pin.sym} 20 2100 0 1 {name=l154 lab=VIN}
T {a quarter of the VGS/R2 current re-arms the kick whenever NCORE sags} 60 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=MN4_00 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2470 0 1 {name=l155 lab=PB}
C {lab_pin.sym} 20 2530 0 1 {name=l156 lab=MN4_00}
C {lab_pin.sym} -20 2500 0 0 {name=l157 lab=NB}
C {lab_pin.sym} 20 2500 0 1 {name=l158 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2650 0 0 {name=MN4_01 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2620 0 1 {name=l159 lab=MN4_00}
C {lab_pin.sym} 20 2680 0 1 {name=l160 lab=MN4_01}
C {lab_pin.sym} -20 2650 0 0 {name=l161 lab=NB}
C {lab_pin.sym} 20 2650 0 1 {name=l162 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MN4_02 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2770 0 1 {name=l163 lab=MN4_01}
C {lab_pin.sym} 20 2830 0 1 {name=l164 lab=MN4_02}
C {lab_pin.sym} -20 2800 0 0 {name=l165 lab=NB}
C {lab_pin.sym} 20 2800 0 1 {name=l166 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 2950 0 0 {name=MN4_03 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2920 0 1 {name=l167 lab=MN4_02}
C {lab_pin.sym} 20 2980 0 1 {name=l168 lab=MN4_03}
C {lab_pin.sym} -20 2950 0 0 {name=l169 lab=NB}
C {lab_pin.sym} 20 2950 0 1 {name=l170 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 3100 0 0 {name=MN4_04 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 3070 0 1 {name=l171 lab=MN4_03}
C {lab_pin.sym} 20 3130 0 1 {name=l172 lab=VSS}
C {lab_pin.sym} -20 3100 0 0 {name=l173 lab=NB}
C {lab_pin.sym} 20 3100 0 1 {name=l174 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 2500 0 0 {name=MN4_10 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 2470 0 1 {name=l175 lab=PB}
C {lab_pin.sym} 270 2530 0 1 {name=l176 lab=MN4_10}
C {lab_pin.sym} 230 2500 0 0 {name=l177 lab=NB}
C {lab_pin.sym} 270 2500 0 1 {name=l178 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 2650 0 0 {name=MN4_11 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 2620 0 1 {name=l179 lab=MN4_10}
C {lab_pin.sym} 270 2680 0 1 {name=l180 lab=MN4_11}
C {lab_pin.sym} 230 2650 0 0 {name=l181 lab=NB}
C {lab_pin.sym} 270 2650 0 1 {name=l182 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 2800 0 0 {name=MN4_12 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 2770 0 1 {name=l183 lab=MN4_11}
C {lab_pin.sym} 270 2830 0 1 {name=l184 lab=MN4_12}
C {lab_pin.sym} 230 2800 0 0 {name=l185 lab=NB}
C {lab_pin.sym} 270 2800 0 1 {name=l186 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 2950 0 0 {name=MN4_13 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 2920 0 1 {name=l187 lab=MN4_12}
C {lab_pin.sym} 270 2980 0 1 {name=l188 lab=MN4_13}
C {lab_pin.sym} 230 2950 0 0 {name=l189 lab=NB}
C {lab_pin.sym} 270 2950 0 1 {name=l190 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 3100 0 0 {name=MN4_14 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 3070 0 1 {name=l191 lab=MN4_13}
C {lab_pin.sym} 270 3130 0 1 {name=l192 lab=VSS}
C {lab_pin.sym} 230 3100 0 0 {name=l193 lab=NB}
C {lab_pin.sym} 270 3100 0 1 {name=l194 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 2500 0 0 {name=MN4_20 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 2470 0 1 {name=l195 lab=PB}
C {lab_pin.sym} 520 2530 0 1 {name=l196 lab=MN4_20}
C {lab_pin.sym} 480 2500 0 0 {name=l197 lab=NB}
C {lab_pin.sym} 520 2500 0 1 {name=l198 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 2650 0 0 {name=MN4_21 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 2620 0 1 {name=l199 lab=MN4_20}
C {lab_pin.sym} 520 2680 0 1 {name=l200 lab=MN4_21}
C {lab_pin.sym} 480 2650 0 0 {name=l201 lab=NB}
C {lab_pin.sym} 520 2650 0 1 {name=l202 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 2800 0 0 {name=MN4_22 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 2770 0 1 {name=l203 lab=MN4_21}
C {lab_pin.sym} 520 2830 0 1 {name=l204 lab=MN4_22}
C {lab_pin.sym} 480 2800 0 0 {name=l205 lab=NB}
C {lab_pin.sym} 520 2800 0 1 {name=l206 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 2950 0 0 {name=MN4_23 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 2920 0 1 {name=l207 lab=MN4_22}
C {lab_pin.sym} 520 2980 0 1 {name=l208 lab=MN4_23}
C {lab_pin.sym} 480 2950 0 0 {name=l209 lab=NB}
C {lab_pin.sym} 520 2950 0 1 {name=l210 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 3100 0 0 {name=MN4_24 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 3070 0 1 {name=l211 lab=MN4_23}
C {lab_pin.sym} 520 3130 0 1 {name=l212 lab=VSS}
C {lab_pin.sym} 480 3100 0 0 {name=l213 lab=NB}
C {lab_pin.sym} 520 3100 0 1 {name=l214 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 2500 0 0 {name=MN4_30 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 2470 0 1 {name=l215 lab=PB}
C {lab_pin.sym} 770 2530 0 1 {name=l216 lab=MN4_30}
C {lab_pin.sym} 730 2500 0 0 {name=l217 lab=NB}
C {lab_pin.sym} 770 2500 0 1 {name=l218 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 2650 0 0 {name=MN4_31 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 2620 0 1 {name=l219 lab=MN4_30}
C {lab_pin.sym} 770 2680 0 1 {name=l220 lab=MN4_31}
C {lab_pin.sym} 730 2650 0 0 {name=l221 lab=NB}
C {lab_pin.sym} 770 2650 0 1 {name=l222 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 2800 0 0 {name=MN4_32 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 2770 0 1 {name=l223 lab=MN4_31}
C {lab_pin.sym} 770 2830 0 1 {name=l224 lab=MN4_32}
C {lab_pin.sym} 730 2800 0 0 {name=l225 lab=NB}
C {lab_pin.sym} 770 2800 0 1 {name=l226 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 2950 0 0 {name=MN4_33 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 2920 0 1 {name=l227 lab=MN4_32}
C {lab_pin.sym} 770 2980 0 1 {name=l228 lab=MN4_33}
C {lab_pin.sym} 730 2950 0 0 {name=l229 lab=NB}
C {lab_pin.sym} 770 2950 0 1 {name=l230 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 750 3100 0 0 {name=MN4_34 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 3070 0 1 {name=l231 lab=MN4_33}
C {lab_pin.sym} 770 3130 0 1 {name=l232 lab=VSS}
C {lab_pin.sym} 730 3100 0 0 {name=l233 lab=NB}
C {lab_pin.sym} 770 3100 0 1 {name=l234 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2500 0 0 {name=MN4_40 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 2470 0 1 {name=l235 lab=PB}
C {lab_pin.sym} 1020 2530 0 1 {name=l236 lab=MN4_40}
C {lab_pin.sym} 980 2500 0 0 {name=l237 lab=NB}
C {lab_pin.sym} 1020 2500 0 1 {name=l238 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2650 0 0 {name=MN4_41 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 2620 0 1 {name=l239 lab=MN4_40}
C {lab_pin.sym} 1020 2680 0 1 {name=l240 lab=MN4_41}
C {lab_pin.sym} 980 2650 0 0 {name=l241 lab=NB}
C {lab_pin.sym} 1020 2650 0 1 {name=l242 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2800 0 0 {name=MN4_42 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 2770 0 1 {name=l243 lab=MN4_41}
C {lab_pin.sym} 1020 2830 0 1 {name=l244 lab=MN4_42}
C {lab_pin.sym} 980 2800 0 0 {name=l245 lab=NB}
C {lab_pin.sym} 1020 2800 0 1 {name=l246 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2950 0 0 {name=MN4_43 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 2920 0 1 {name=l247 lab=MN4_42}
C {lab_pin.sym} 1020 2980 0 1 {name=l248 lab=MN4_43}
C {lab_pin.sym} 980 2950 0 0 {name=l249 lab=NB}
C {lab_pin.sym} 1020 2950 0 1 {name=l250 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3100 0 0 {name=MN4_44 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 3070 0 1 {name=l251 lab=MN4_43}
C {lab_pin.sym} 1020 3130 0 1 {name=l252 lab=VSS}
C {lab_pin.sym} 980 3100 0 0 {name=l253 lab=NB}
C {lab_pin.sym} 1020 3100 0 1 {name=l254 lab=VSS}
T {MN4: 5 x 5 NB units in series-parallel, the same array as the ladder sink. One unit ratio to MN3, 25 times its area} -20 2390 0 0 0.3 0.3 {}
T {second NB unit of the stack} 2060 590 0 0 0.2 0.2 {}
T {weak inverter, SENSE moves slowly} 60 890 0 0 0.2 0.2 {}
T {output buffer} 1060 890 0 0 0.2 0.2 {}
T {kick pull-up switch, off while EN is low} 1560 890 0 0 0.2 0.2 {}
T {EN inverter} 1060 1190 0 0 0.2 0.2 {}
T {EN inverter} 1560 1190 0 0 0.2 0.2 {}
T {holds PCORE at VIN while EN is low} 2060 1190 0 0 0.2 0.2 {}
T {holds PVGS at VIN while EN is low} 2560 1190 0 0 0.2 0.2 {}
T {holds PB at VIN while EN is low} 60 1490 0 0 0.2 0.2 {}
T {holds NB low while EN is low} 560 1490 0 0 0.2 0.2 {}
T {holds NCORE low while EN is low} 1060 1490 0 0 0.2 0.2 {}
T {resets DRIVE low, the start-up relies on it} 1560 1490 0 0 0.2 0.2 {}
T {holds KICK low while EN is low. Long, because it still conducts while ENB falls and would drain the charge that CKICK puts on KICK} 2060 1490 0 0 0.2 0.2 {}
T {holds SENSE low while EN is low} 2560 1490 0 0 0.2 0.2 {}
T {R1, PTAT share of IT, 0.4 uA. Eight res_high_po_0p69 segments in series, within 0.1% of the former W=1 L=560, a width that the kit cannot draw} 0 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 3600 0 0 {name=R1_0 L=47.26 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 3570 0 1 {name=l_R1_0_p lab=DEGEN}
C {lab_pin.sym} 0 3630 0 1 {name=l_R1_0_m lab=R1_1}
C {lab_pin.sym} -20 3600 0 0 {name=l_R1_0_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 150 3600 0 0 {name=R1_1 L=47.26 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 150 3570 0 1 {name=l_R1_1_p lab=R1_1}
C {lab_pin.sym} 150 3630 0 1 {name=l_R1_1_m lab=R1_2}
C {lab_pin.sym} 130 3600 0 0 {name=l_R1_1_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 3600 0 0 {name=R1_2 L=47.26 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 3570 0 1 {name=l_R1_2_p lab=R1_2}
C {lab_pin.sym} 300 3630 0 1 {name=l_R1_2_m lab=R1_3}
C {lab_pin.sym} 280 3600 0 0 {name=l_R1_2_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 450 3600 0 0 {name=R1_3 L=47.26 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 450 3570 0 1 {name=l_R1_3_p lab=R1_3}
C {lab_pin.sym} 450 3630 0 1 {name=l_R1_3_m lab=R1_4}
C {lab_pin.sym} 430 3600 0 0 {name=l_R1_3_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 3600 0 0 {name=R1_4 L=47.26 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 3570 0 1 {name=l_R1_4_p lab=R1_4}
C {lab_pin.sym} 600 3630 0 1 {name=l_R1_4_m lab=R1_5}
C {lab_pin.sym} 580 3600 0 0 {name=l_R1_4_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 750 3600 0 0 {name=R1_5 L=47.26 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 750 3570 0 1 {name=l_R1_5_p lab=R1_5}
C {lab_pin.sym} 750 3630 0 1 {name=l_R1_5_m lab=R1_6}
C {lab_pin.sym} 730 3600 0 0 {name=l_R1_5_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 3600 0 0 {name=R1_6 L=47.26 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 3570 0 1 {name=l_R1_6_p lab=R1_6}
C {lab_pin.sym} 900 3630 0 1 {name=l_R1_6_m lab=R1_7}
C {lab_pin.sym} 880 3600 0 0 {name=l_R1_6_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1050 3600 0 0 {name=R1_7 L=47.26 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1050 3570 0 1 {name=l_R1_7_p lab=R1_7}
C {lab_pin.sym} 1050 3630 0 1 {name=l_R1_7_m lab=VSS}
C {lab_pin.sym} 1030 3600 0 0 {name=l_R1_7_b lab=VSS}
T {R2, narrow to keep NCORE light. Sixteen res_high_po_0p35 segments in series, within 0.1% of the former single L=900 strip} 0 3820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 3900 0 0 {name=R2_00 L=55.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 3870 0 1 {name=l_R2_00_p lab=NCORE}
C {lab_pin.sym} 0 3930 0 1 {name=l_R2_00_m lab=R2_1}
C {lab_pin.sym} -20 3900 0 0 {name=l_R2_00_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 150 3900 0 0 {name=R2_01 L=55.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 150 3870 0 1 {name=l_R2_01_p lab=R2_1}
C {lab_pin.sym} 150 3930 0 1 {name=l_R2_01_m lab=R2_2}
C {lab_pin.sym} 130 3900 0 0 {name=l_R2_01_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 3900 0 0 {name=R2_02 L=55.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 3870 0 1 {name=l_R2_02_p lab=R2_2}
C {lab_pin.sym} 300 3930 0 1 {name=l_R2_02_m lab=R2_3}
C {lab_pin.sym} 280 3900 0 0 {name=l_R2_02_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 450 3900 0 0 {name=R2_03 L=55.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 450 3870 0 1 {name=l_R2_03_p lab=R2_3}
C {lab_pin.sym} 450 3930 0 1 {name=l_R2_03_m lab=R2_4}
C {lab_pin.sym} 430 3900 0 0 {name=l_R2_03_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 3900 0 0 {name=R2_04 L=55.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 3870 0 1 {name=l_R2_04_p lab=R2_4}
C {lab_pin.sym} 600 3930 0 1 {name=l_R2_04_m lab=R2_5}
C {lab_pin.sym} 580 3900 0 0 {name=l_R2_04_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 750 3900 0 0 {name=R2_05 L=55.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 750 3870 0 1 {name=l_R2_05_p lab=R2_5}
C {lab_pin.sym} 750 3930 0 1 {name=l_R2_05_m lab=R2_6}
C {lab_pin.sym} 730 3900 0 0 {name=l_R2_05_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 3900 0 0 {name=R2_06 L=55.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 3870 0 1 {name=l_R2_06_p lab=R2_6}
C {lab_pin.sym} 900 3930 0 1 {name=l_R2_06_m lab=R2_7}
C {lab_pin.sym} 880 3900 0 0 {name=l_R2_06_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1050 3900 0 0 {name=R2_07 L=55.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1050 3870 0 1 {name=l_R2_07_p lab=R2_7}
C {lab_pin.sym} 1050 3930 0 1 {name=l_R2_07_m lab=R2_8}
C {lab_pin.sym} 1030 3900 0 0 {name=l_R2_07_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 3900 0 0 {name=R2_08 L=55.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3870 0 1 {name=l_R2_08_p lab=R2_8}
C {lab_pin.sym} 1200 3930 0 1 {name=l_R2_08_m lab=R2_9}
C {lab_pin.sym} 1180 3900 0 0 {name=l_R2_08_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1350 3900 0 0 {name=R2_09 L=55.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1350 3870 0 1 {name=l_R2_09_p lab=R2_9}
C {lab_pin.sym} 1350 3930 0 1 {name=l_R2_09_m lab=R2_10}
C {lab_pin.sym} 1330 3900 0 0 {name=l_R2_09_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 3900 0 0 {name=R2_10 L=55.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3870 0 1 {name=l_R2_10_p lab=R2_10}
C {lab_pin.sym} 1500 3930 0 1 {name=l_R2_10_m lab=R2_11}
C {lab_pin.sym} 1480 3900 0 0 {name=l_R2_10_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1650 3900 0 0 {name=R2_11 L=55.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1650 3870 0 1 {name=l_R2_11_p lab=R2_11}
C {lab_pin.sym} 1650 3930 0 1 {name=l_R2_11_m lab=R2_12}
C {lab_pin.sym} 1630 3900 0 0 {name=l_R2_11_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 3900 0 0 {name=R2_12 L=55.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 3870 0 1 {name=l_R2_12_p lab=R2_12}
C {lab_pin.sym} 1800 3930 0 1 {name=l_R2_12_m lab=R2_13}
C {lab_pin.sym} 1780 3900 0 0 {name=l_R2_12_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1950 3900 0 0 {name=R2_13 L=55.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1950 3870 0 1 {name=l_R2_13_p lab=R2_13}
C {lab_pin.sym} 1950 3930 0 1 {name=l_R2_13_m lab=R2_14}
C {lab_pin.sym} 1930 3900 0 0 {name=l_R2_13_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2100 3900 0 0 {name=R2_14 L=55.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 3870 0 1 {name=l_R2_14_p lab=R2_14}
C {lab_pin.sym} 2100 3930 0 1 {name=l_R2_14_m lab=R2_15}
C {lab_pin.sym} 2080 3900 0 0 {name=l_R2_14_b lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 2250 3900 0 0 {name=R2_15 L=55.34 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2250 3870 0 1 {name=l_R2_15_p lab=R2_15}
C {lab_pin.sym} 2250 3930 0 1 {name=l_R2_15_m lab=VSS}
C {lab_pin.sym} 2230 3900 0 0 {name=l_R2_15_b lab=VSS}
