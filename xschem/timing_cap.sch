v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* timing_cap.sch : timing capacitor C0 with reset switch
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {C0 1.0 pF, VREF/I0 sets the 40 us ramp} -60 -320 0 0 0.3 0.3 {}
T {M5 Ron*C0 under 10 ns at ss_cold, L=0.5 keeps leakage in pA at ff_hot} 160 -320 0 0 0.3 0.3 {}
T {Half-size dummy on RSTB takes back the channel charge of M5} 460 -320 0 0 0.3 0.3 {}
T {RAMP routing and comparator gate estimate} -300 -320 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -400 -470 0 0 {name=p2 lab=RAMP}
C {devices/ipin.sym} -400 -440 0 0 {name=p3 lab=RST}
C {devices/ipin.sym} -400 -410 0 0 {name=p4 lab=RSTB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -200 0 0 {name=C0 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l1 lab=RAMP}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 220 -200 0 0 {name=M5
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -230 2 0 {name=l3 lab=RAMP}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l4 lab=RST}
C {devices/lab_pin.sym} 240 -170 2 0 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 240 -200 2 0 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 -200 0 0 {name=M6
L=0.5
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -230 2 0 {name=l7 lab=RAMP}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l8 lab=RSTB}
C {devices/lab_pin.sym} 540 -170 2 0 {name=l9 lab=RAMP}
C {devices/lab_pin.sym} 540 -200 2 0 {name=l10 lab=VSS}
C {devices/capa.sym} -240 -200 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} -240 -230 0 0 {name=l11 lab=RAMP}
C {devices/lab_pin.sym} -240 -170 0 0 {name=l12 lab=VSS}
