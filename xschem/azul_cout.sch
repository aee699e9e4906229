v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output capacitor} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -600 -200 0 0 {name=p1 lab=VOUT}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1[274:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VOUT}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VSS}
T {275 units of 30 x 30 um, 1.818 pF each at typical, 500 pF in all. 30 um is the largest W and L the kit allows} 40 -10 0 0 0.2 0.2 {}
T {bottom plate (c1) on VSS keeps its substrate capacitance off VOUT} 40 20 0 0 0.2 0.2 {}
C {capa.sym} 300 200 0 0 {name=Cw_VOUT m=1 value=1p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 170 0 1 {name=l3 lab=VOUT}
C {lab_pin.sym} 300 230 0 1 {name=l4 lab=VSS}
T {estimated wire load, top-plate straps over the array} 330 190 0 0 0.2 0.2 {}
