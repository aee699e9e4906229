v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold ladder} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=VOUT}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=NB}
C {ipin.sym} -600 -40 0 0 {name=p5 lab=PB}
C {opin.sym} -600 0 0 0 {name=p6 lab=UP}
C {opin.sym} -600 40 0 0 {name=p7 lab=LO}
C {opin.sym} -600 80 0 0 {name=p8 lab=DR}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RTOP W=1 L=440.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=MID}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VSS}
T {140 kohm, 5 uA at 1.4 V} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=RBOT W=1 L=440.4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 1 {name=l4 lab=MID}
C {lab_pin.sym} 500 30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=VSS}
T {matched to RTOP} 540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=CTOP model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 1 {name=l7 lab=VOUT}
C {lab_pin.sym} 1000 30 0 1 {name=l8 lab=MID}
T {speed-up, ten times the tap gates} 1040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CBOT model=cap_mim_m3_1 W=47.4 L=47.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l9 lab=MID}
C {lab_pin.sym} 1500 30 0 1 {name=l10 lab=VSS}
T {CTOP less the tap gate load, so fast edges divide by two} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP1 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 1 {name=l11 lab=VIN}
C {lab_pin.sym} 2020 30 0 1 {name=l12 lab=DR}
C {lab_pin.sym} 1980 0 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 2020 0 0 1 {name=l14 lab=VIN}
T {PB unit sources IT} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 0 0 0 {name=R1 W=1 L=22.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -30 0 1 {name=l15 lab=DR}
C {lab_pin.sym} 2500 30 0 1 {name=l16 lab=STEP}
C {lab_pin.sym} 2480 0 0 0 {name=l17 lab=VSS}
T {7.5 kohm, 7.5 mV at IT} 2540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R2 W=1 L=22.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 1 {name=l18 lab=STEP}
C {lab_pin.sym} 0 330 0 1 {name=l19 lab=LO}
C {lab_pin.sym} -20 300 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 500 300 0 0 {name=R3 W=1 L=22.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 270 0 1 {name=l21 lab=LO}
C {lab_pin.sym} 500 330 0 1 {name=l22 lab=MID}
C {lab_pin.sym} 480 300 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 300 0 0 {name=R4 W=1 L=22.46 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 270 0 1 {name=l24 lab=MID}
C {lab_pin.sym} 1000 330 0 1 {name=l25 lab=UP}
C {lab_pin.sym} 980 300 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MN1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 270 0 1 {name=l27 lab=UP}
C {lab_pin.sym} 1520 330 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 1480 300 0 0 {name=l29 lab=NB}
C {lab_pin.sym} 1520 300 0 1 {name=l30 lab=VSS}
T {NB unit sinks IT. Same devices as the PB branch of the bias, so source and sink match} 1560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CDR model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l31 lab=DR}
C {lab_pin.sym} 2000 330 0 1 {name=l32 lab=MID}
T {ten times the droop gate, DR follows MID on fast edges} 2040 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 300 0 0 {name=CLO model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 270 0 1 {name=l33 lab=LO}
C {lab_pin.sym} 2500 330 0 1 {name=l34 lab=MID}
T {ten times the window gate} 2540 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CUP model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l35 lab=UP}
C {lab_pin.sym} 0 630 0 1 {name=l36 lab=MID}
C {capa.sym} 500 600 0 0 {name=Cw_MID m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 570 0 1 {name=l37 lab=MID}
C {lab_pin.sym} 500 630 0 1 {name=l38 lab=VSS}
T {estimated wire load} 540 590 0 0 0.2 0.2 {}
C {capa.sym} 1000 600 0 0 {name=Cw_DR m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 570 0 1 {name=l39 lab=DR}
C {lab_pin.sym} 1000 630 0 1 {name=l40 lab=VSS}
T {estimated wire load} 1040 590 0 0 0.2 0.2 {}
C {capa.sym} 1500 600 0 0 {name=Cw_LO m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 570 0 1 {name=l41 lab=LO}
C {lab_pin.sym} 1500 630 0 1 {name=l42 lab=VSS}
T {estimated wire load} 1540 590 0 0 0.2 0.2 {}
C {capa.sym} 2000 600 0 0 {name=Cw_UP m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 570 0 1 {name=l43 lab=UP}
C {lab_pin.sym} 2000 630 0 1 {name=l44 lab=VSS}
T {estimated wire load} 2040 590 0 0 0.2 0.2 {}
