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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1 L=1 W=30 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l8 lab=DIODE}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 20 200 0 1 {name=l11 lab=VSS}
T {lvt pair keeps TAIL above 0.25 V at 0.7 V common mode. Area sets offset sigma} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M2 L=1 W=30 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 170 0 1 {name=l12 lab=X}
C {lab_pin.sym} 420 230 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 420 200 0 1 {name=l15 lab=VSS}
T {matched to M1} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 L=1 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l16 lab=VIN}
C {lab_pin.sym} 20 30 0 1 {name=l17 lab=DIODE}
C {lab_pin.sym} -20 0 0 0 {name=l18 lab=DIODE}
C {lab_pin.sym} 20 0 0 1 {name=l19 lab=VIN}
T {wide for low VSG. Headroom at 1.62 V, -40 C} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M4 L=1 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 1 {name=l20 lab=VIN}
C {lab_pin.sym} 420 30 0 1 {name=l21 lab=X}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=DIODE}
C {lab_pin.sym} 420 0 0 1 {name=l23 lab=VIN}
T {matched to M3} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M5 L=1 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 370 0 1 {name=l24 lab=TAIL}
C {lab_pin.sym} 220 430 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 220 400 0 1 {name=l27 lab=VSS}
T {20 units of NB, 20 uA} 260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M6 L=1 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 1 {name=l28 lab=SPLIT}
C {lab_pin.sym} 620 430 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 580 400 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 620 400 0 1 {name=l31 lab=VSS}
T {20 more units when HI is high} 660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 220 0 1 {name=l32 lab=TAIL}
C {lab_pin.sym} 620 280 0 1 {name=l33 lab=SPLIT}
C {lab_pin.sym} 580 250 0 0 {name=l34 lab=HI}
C {lab_pin.sym} 620 250 0 1 {name=l35 lab=VSS}
T {series switch, 20 mV drop at 20 uA} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M8 L=1 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l36 lab=VIN}
C {lab_pin.sym} 820 30 0 1 {name=l37 lab=Y}
C {lab_pin.sym} 780 0 0 0 {name=l38 lab=X}
C {lab_pin.sym} 820 0 0 1 {name=l39 lab=VIN}
T {long device, scaled from M4 so the trip point sits on DIODE} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M9 L=2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 170 0 1 {name=l40 lab=Y}
C {lab_pin.sym} 820 230 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 780 200 0 0 {name=l42 lab=X}
C {lab_pin.sym} 820 200 0 1 {name=l43 lab=VSS}
T {long device bounds crowbar current} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 -30 0 1 {name=l44 lab=VIN}
C {lab_pin.sym} 1120 30 0 1 {name=l45 lab=X}
C {lab_pin.sym} 1080 0 0 0 {name=l46 lab=Y}
C {lab_pin.sym} 1120 0 0 1 {name=l47 lab=VSS}
T {follower clamp. Holds X within Vt/(gain+1) below the trip point} 1160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 200 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 170 0 1 {name=l48 lab=X}
C {lab_pin.sym} 1120 230 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1080 200 0 0 {name=l50 lab=Y}
C {lab_pin.sym} 1120 200 0 1 {name=l51 lab=X}
T {body on X keeps Vt low enough to clamp above the trip point} 1160 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 -30 0 1 {name=l52 lab=VIN}
C {lab_pin.sym} 1420 30 0 1 {name=l53 lab=OUT}
C {lab_pin.sym} 1380 0 0 0 {name=l54 lab=Y}
C {lab_pin.sym} 1420 0 0 1 {name=l55 lab=VIN}
T {drives two gate loads and the route} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 170 0 1 {name=l56 lab=OUT}
C {lab_pin.sym} 1420 230 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 1380 200 0 0 {name=l58 lab=Y}
C {lab_pin.sym} 1420 200 0 1 {name=l59 lab=VSS}
T {Y rests near a rail, so no crowbar} 1460 190 0 0 0.2 0.2 {}
C {capa.sym} 500 500 0 0 {name=CX m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 470 0 1 {name=l60 lab=X}
C {lab_pin.sym} 500 530 0 1 {name=l61 lab=VSS}
T {wire load estimate on X} 530 490 0 0 0.2 0.2 {}
C {capa.sym} 1500 500 0 0 {name=COUT m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 470 0 1 {name=l62 lab=OUT}
C {lab_pin.sym} 1500 530 0 1 {name=l63 lab=VSS}
T {wire load estimate, route to the controller} 1530 490 0 0 0.2 0.2 {}
