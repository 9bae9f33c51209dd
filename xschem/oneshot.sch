v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* oneshot.sch : current-starved reset one-shot with drivers
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {M1 starve about 5*I0 from VBP bounds the crowbar on the slow comparator edge} -300 -800 0 0 0.3 0.3 {}
T {M2 sits above the starve, so its gate sees little of the X swing, L=0.25 for ff_hot leakage} -300 -640 0 0 0.3 0.3 {}
T {M3 L=0.5 trips near Vgs at 5*I0 (VSS-referenced), low DIBL} -300 -500 0 0 0.3 0.3 {}
T {M4 starve, four fingers near 70*I0, gives a fast Y rise and a high X trip, current only on the edge} 200 -800 0 0 0.3 0.3 {}
T {M5 M6 minimum stage, trips once X has risen about 0.5 V} 200 -380 0 0 0.3 0.3 {}
T {M7 M8 drive the switch gate, RST falls ahead of RSTB} 460 -380 0 0 0.3 0.3 {}
T {M9 M10 make RSTB from RST, so the dummy turns on after the switch is off} 710 -380 0 0 0.3 0.3 {}
T {M11 M12 buffer OSC and keep the logic load off RSTB} 960 -380 0 0 0.3 0.3 {}
T {Wire estimates} 1200 -380 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -970 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -940 0 0 {name=p3 lab=IN}
C {devices/ipin.sym} -500 -910 0 0 {name=p4 lab=VBP}
C {devices/opin.sym} -500 -850 0 0 {name=p6 lab=RST}
C {devices/opin.sym} -500 -820 0 0 {name=p7 lab=RSTB}
C {devices/opin.sym} -500 -790 0 0 {name=p8 lab=OSC}
C {sky130_fd_pr/pfet_01v8.sym} 0 -750 0 0 {name=M1
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -780 2 0 {name=l1 lab=P1}
C {devices/lab_pin.sym} -20 -750 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -720 2 0 {name=l3 lab=X}
C {devices/lab_pin.sym} 20 -750 2 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M2
L=0.25
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -630 2 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 -570 2 0 {name=l7 lab=P1}
C {devices/lab_pin.sym} 20 -600 2 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=M3
L=0.5
W=0.42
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
C {devices/lab_pin.sym} 20 -480 2 0 {name=l9 lab=X}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l10 lab=IN}
C {devices/lab_pin.sym} 20 -420 2 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 -450 2 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 250 -750 0 0 {name=M4
L=0.5
W=4
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -780 2 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 230 -750 0 0 {name=l18 lab=VBP}
C {devices/lab_pin.sym} 270 -720 2 0 {name=l19 lab=P2}
C {devices/lab_pin.sym} 270 -750 2 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 250 -600 0 0 {name=M5
L=0.25
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -630 2 0 {name=l21 lab=P2}
C {devices/lab_pin.sym} 230 -600 0 0 {name=l22 lab=X}
C {devices/lab_pin.sym} 270 -570 2 0 {name=l23 lab=Y}
C {devices/lab_pin.sym} 270 -600 2 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 250 -450 0 0 {name=M6
L=0.25
W=0.42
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
C {devices/lab_pin.sym} 270 -480 2 0 {name=l25 lab=Y}
C {devices/lab_pin.sym} 230 -450 0 0 {name=l26 lab=X}
C {devices/lab_pin.sym} 270 -420 2 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 270 -450 2 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -600 0 0 {name=M7
L=0.25
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -630 2 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 480 -600 0 0 {name=l30 lab=Y}
C {devices/lab_pin.sym} 520 -570 2 0 {name=l31 lab=RST}
C {devices/lab_pin.sym} 520 -600 2 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -450 0 0 {name=M8
L=0.25
W=0.42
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
C {devices/lab_pin.sym} 520 -480 2 0 {name=l33 lab=RST}
C {devices/lab_pin.sym} 480 -450 0 0 {name=l34 lab=Y}
C {devices/lab_pin.sym} 520 -420 2 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 520 -450 2 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 -600 0 0 {name=M9
L=0.25
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -630 2 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 730 -600 0 0 {name=l38 lab=RST}
C {devices/lab_pin.sym} 770 -570 2 0 {name=l39 lab=RSTB}
C {devices/lab_pin.sym} 770 -600 2 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 750 -450 0 0 {name=M10
L=0.25
W=0.42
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
C {devices/lab_pin.sym} 770 -480 2 0 {name=l41 lab=RSTB}
C {devices/lab_pin.sym} 730 -450 0 0 {name=l42 lab=RST}
C {devices/lab_pin.sym} 770 -420 2 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 770 -450 2 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=M11
L=0.25
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -630 2 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l46 lab=RSTB}
C {devices/lab_pin.sym} 1020 -570 2 0 {name=l47 lab=OSC}
C {devices/lab_pin.sym} 1020 -600 2 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -450 0 0 {name=M12
L=0.25
W=0.42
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
C {devices/lab_pin.sym} 1020 -480 2 0 {name=l49 lab=OSC}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l50 lab=RSTB}
C {devices/lab_pin.sym} 1020 -420 2 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1020 -450 2 0 {name=l52 lab=VSS}
C {devices/capa.sym} 1240 -450 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1240 -480 0 0 {name=l53 lab=RST}
C {devices/lab_pin.sym} 1240 -420 0 0 {name=l54 lab=VSS}
C {devices/capa.sym} 1340 -450 0 0 {name=C2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1340 -480 0 0 {name=l55 lab=RSTB}
C {devices/lab_pin.sym} 1340 -420 0 0 {name=l56 lab=VSS}
C {devices/capa.sym} 1440 -450 0 0 {name=C3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1440 -480 0 0 {name=l57 lab=OSC}
C {devices/lab_pin.sym} 1440 -420 0 0 {name=l58 lab=VSS}
C {devices/capa.sym} 1540 -450 0 0 {name=C4 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1540 -480 0 0 {name=l59 lab=X}
C {devices/lab_pin.sym} 1540 -420 0 0 {name=l60 lab=VSS}
C {devices/capa.sym} 1640 -450 0 0 {name=C5 m=1 value=0.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1640 -480 0 0 {name=l61 lab=Y}
C {devices/lab_pin.sym} 1640 -420 0 0 {name=l62 lab=VSS}
