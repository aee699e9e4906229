v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Low bank switch unit} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=VIN}
C {ipin.sym} -600 -160 0 0 {name=p2 lab=G}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=VOUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.3 W=0.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VIN}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VOUT}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=G}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VIN}
T {one finger of the high unit. L=0.3 is shared with it so the 8:1 ratio holds} 60 -10 0 0 0.2 0.2 {}
C {capa.sym} 300 200 0 0 {name=Cw_VOUT m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 170 0 1 {name=l5 lab=VOUT}
C {lab_pin.sym} 300 230 0 1 {name=l6 lab=VIN}
T {estimated wire load, returned to VIN because the cell has no ground pin} 330 190 0 0 0.2 0.2 {}
