v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switch gate driver} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=VIN}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -120 0 0 {name=p3 lab=ON}
C {ipin.sym} -600 -80 0 0 {name=p4 lab=SEL}
C {opin.sym} -600 -40 0 0 {name=p5 lab=G}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=G}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ON}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
T {0.36 ns rise into a high unit at ss, 125 C} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=VIN}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=G}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=SEL}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VIN}
T {matched to M1} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 250 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 220 0 1 {name=l9 lab=G}
C {lab_pin.sym} 20 280 0 1 {name=l10 lab=MID}
C {lab_pin.sym} -20 250 0 0 {name=l11 lab=ON}
C {lab_pin.sym} 20 250 0 1 {name=l12 lab=VSS}
T {0.26 ns fall into a high unit at ss, 125 C. ON sits next to G because it is the input that moves} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 420 0 1 {name=l13 lab=MID}
C {lab_pin.sym} 20 480 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -20 450 0 0 {name=l15 lab=SEL}
C {lab_pin.sym} 20 450 0 1 {name=l16 lab=VSS}
T {matched to M3. SEL moves only on a range change} 60 440 0 0 0.2 0.2 {}
C {capa.sym} 700 200 0 0 {name=Cw_G m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 170 0 1 {name=l17 lab=G}
C {lab_pin.sym} 700 230 0 1 {name=l18 lab=VSS}
T {estimated wire load, route to the switch gate} 730 190 0 0 0.2 0.2 {}
