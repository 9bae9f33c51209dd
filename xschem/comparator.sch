v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* comparator.sch : two-stage nanoamp comparator, PMOS input
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {M1 tail 2*I0 as two fingers of the bias unit, drain held near VDD - 5 VT by M10} 40 -680 0 0 0.3 0.3 {}
T {M2 M3 four 2 um fingers at L=0.35 for a low Vsg, which leaves room for M1 and M10 up to 0.5 V at ss_cold} -420 -400 0 0 0.3 0.3 {}
T {M4 M5 two fingers at L=1, enough area that mismatch cannot let M8 M9 hold OUT low, diode on the INP side} -420 -230 0 0 0.3 0.3 {}
T {M6 twice M5 in its own fingers, so OUT sits mid-rail at zero input} 440 -230 0 0 0.3 0.3 {}
T {M7 load 2*I0 from VBP, OUT falls through M6 at the trip} 440 -680 0 0 0.3 0.3 {}
T {Wire estimates} 680 -230 0 0 0.3 0.3 {}
C {devices/iopin.sym} -500 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -500 -770 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -500 -740 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -500 -710 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -500 -680 0 0 {name=p5 lab=VBP}
C {devices/opin.sym} -500 -650 0 0 {name=p6 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1
L=4
W=2
nf=2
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
C {devices/lab_pin.sym} 20 -630 2 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 20 -570 2 0 {name=l3 lab=TS}
C {devices/lab_pin.sym} 20 -600 2 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -150 -450 0 0 {name=M2
L=0.35
W=8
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
C {devices/lab_pin.sym} -130 -480 2 0 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} -170 -450 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} -130 -420 2 0 {name=l7 lab=DIODE}
C {devices/lab_pin.sym} -130 -450 2 0 {name=l8 lab=TAIL}
C {sky130_fd_pr/pfet_01v8.sym} 150 -450 0 0 {name=M3
L=0.35
W=8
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
C {devices/lab_pin.sym} 170 -480 2 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 130 -450 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 170 -420 2 0 {name=l11 lab=FIRST}
C {devices/lab_pin.sym} 170 -450 2 0 {name=l12 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} -150 -300 0 0 {name=M4
L=1
W=0.84
nf=2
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
C {devices/lab_pin.sym} -130 -330 2 0 {name=l13 lab=DIODE}
C {devices/lab_pin.sym} -170 -300 0 0 {name=l14 lab=DIODE}
C {devices/lab_pin.sym} -130 -270 2 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} -130 -300 2 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 150 -300 0 0 {name=M5
L=1
W=0.84
nf=2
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
C {devices/lab_pin.sym} 170 -330 2 0 {name=l17 lab=FIRST}
C {devices/lab_pin.sym} 130 -300 0 0 {name=l18 lab=DIODE}
C {devices/lab_pin.sym} 170 -270 2 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 170 -300 2 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=M6
L=1
W=1.68
nf=4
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
C {devices/lab_pin.sym} 420 -330 2 0 {name=l21 lab=OUT}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l22 lab=FIRST}
C {devices/lab_pin.sym} 420 -270 2 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 -300 2 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M7
L=4
W=2
nf=2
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
C {devices/lab_pin.sym} 420 -630 2 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l26 lab=VBP}
C {devices/lab_pin.sym} 420 -570 2 0 {name=l27 lab=OUT}
C {devices/lab_pin.sym} 420 -600 2 0 {name=l28 lab=VDD}
C {devices/capa.sym} 680 -160 0 0 {name=C1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 680 -190 0 0 {name=l29 lab=OUT}
C {devices/lab_pin.sym} 680 -130 0 0 {name=l30 lab=VSS}
C {devices/capa.sym} 800 -160 0 0 {name=C2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 800 -190 0 0 {name=l31 lab=FIRST}
C {devices/lab_pin.sym} 800 -130 0 0 {name=l32 lab=VSS}
T {M8 M9 feed I0/2 into FIRST once OUT falls, which removes the Miller-limited slow fall. L=8 keeps it far under the 2*I0 tail so that every mismatch sample recovers} 640 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 -600 0 0 {name=M8
L=8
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
C {devices/lab_pin.sym} 660 -630 2 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l34 lab=VBP}
C {devices/lab_pin.sym} 660 -570 2 0 {name=l35 lab=FB}
C {devices/lab_pin.sym} 660 -600 2 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 -480 0 0 {name=M9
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -510 2 0 {name=l37 lab=FB}
C {devices/lab_pin.sym} 620 -480 0 0 {name=l38 lab=OUT}
C {devices/lab_pin.sym} 660 -450 2 0 {name=l39 lab=FIRST}
C {devices/lab_pin.sym} 660 -480 2 0 {name=l40 lab=VDD}
T {M10 tail cascode, four 2 um fingers at L=0.5 for a low Vsg at 2*I0, so M1 Vsd no longer follows VDD} 960 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=M10
L=0.5
W=8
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
C {devices/lab_pin.sym} 1020 -630 2 0 {name=l41 lab=TS}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l42 lab=VCP}
C {devices/lab_pin.sym} 1020 -570 2 0 {name=l43 lab=TAIL}
C {devices/lab_pin.sym} 1020 -600 2 0 {name=l44 lab=VDD}
T {M11 about I0/2 from VBP into M12, same size as M8} 1200 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -600 0 0 {name=M11
L=8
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
C {devices/lab_pin.sym} 1260 -630 2 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l46 lab=VBP}
C {devices/lab_pin.sym} 1260 -570 2 0 {name=l47 lab=NB}
C {devices/lab_pin.sym} 1260 -600 2 0 {name=l48 lab=VDD}
T {M12 M13 two equal fingers to one, so M14 carries about I0/4. L=16 keeps the M13 current nearly flat as VCP follows VDD} 1200 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -300 0 0 {name=M12
L=16
W=0.84
nf=2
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
C {devices/lab_pin.sym} 1260 -330 2 0 {name=l49 lab=NB}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l50 lab=NB}
C {devices/lab_pin.sym} 1260 -270 2 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1260 -300 2 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -300 0 0 {name=M13
L=16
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
C {devices/lab_pin.sym} 1500 -330 2 0 {name=l53 lab=VCP}
C {devices/lab_pin.sym} 1460 -300 0 0 {name=l54 lab=NB}
C {devices/lab_pin.sym} 1500 -270 2 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 1500 -300 2 0 {name=l56 lab=VSS}
T {M14 weak diode, L=16 at I0/4, its Vsg exceeds that of M10 by the Vsd left to M1, about 5 VT} 1440 -680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -600 0 0 {name=M14
L=16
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
C {devices/lab_pin.sym} 1500 -630 2 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1460 -600 0 0 {name=l58 lab=VCP}
C {devices/lab_pin.sym} 1500 -570 2 0 {name=l59 lab=VCP}
C {devices/lab_pin.sym} 1500 -600 2 0 {name=l60 lab=VDD}
