v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ptat_core.sch : subthreshold PTAT current converter
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -400 -860 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -770 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -680 0 0 {name=p5 lab=EN}
C {devices/opin.sym} -400 -740 0 0 {name=p3 lab=ICHG}
C {devices/opin.sym} -400 -710 0 0 {name=p4 lab=VBP}
T {Core, branch A} -60 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M5A
L=16
W=4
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
C {devices/lab_pin.sym} 20 -630 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=VPM}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l3 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {mirror unit, two of W=4 L=16 interdigitated with M6 and M16 for matching} 60 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M7
L=0.25
W=8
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
C {devices/lab_pin.sym} 20 -430 0 0 {name=l5 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l6 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l7 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {cascode, W=8 L=0.25 keeps the drain and overlap capacitance small and the Vsg low} 60 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M3
L=4
W=64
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
C {devices/lab_pin.sym} 20 -230 0 0 {name=l9 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l10 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l11 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {drain cascode, W=64 L=4 for gain so the pair drains stay put} 60 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2
L=8
W=16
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
C {devices/lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=DA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 20 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {pair unit, W=16 L=8 for matching, deep weak inversion} 60 -40 0 0 0.25 0.25 {}
T {Core, branch B} 240 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=M6A
L=16
W=4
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
C {devices/lab_pin.sym} 320 -630 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l18 sig_type=std_logic lab=VPM}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l19 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {mirror unit, two of W=4 L=16} 360 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M8
L=0.25
W=8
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
C {devices/lab_pin.sym} 320 -430 0 0 {name=l21 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l22 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l23 sig_type=std_logic lab=VPM}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {cascode as M7, closes the mirror diode} 360 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M4
L=4
W=64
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
C {devices/lab_pin.sym} 320 -230 0 0 {name=l25 sig_type=std_logic lab=VPM}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l26 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l27 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {drain cascode, same as M3} 360 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1A
L=8
W=16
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
C {devices/lab_pin.sym} 320 -30 0 0 {name=l29 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 280 0 0 0 {name=l30 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 320 30 0 0 {name=l31 sig_type=std_logic lab=VR0}
C {devices/lab_pin.sym} 320 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {pair unit, first of two} 360 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1B
L=8
W=16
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
C {devices/lab_pin.sym} 620 -30 0 0 {name=l33 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 580 0 0 0 {name=l34 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 620 30 0 0 {name=l35 sig_type=std_logic lab=VR0}
C {devices/lab_pin.sym} 620 0 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {pair unit, second of two (2:1)} 660 -40 0 0 0.25 0.25 {}
T {R0, ten equal res_high_po segments} -60 240 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 350 0 0 {name=R1
W=0.35
L=210
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 320 0 0 {name=l37 sig_type=std_logic lab=VR0}
C {devices/lab_pin.sym} 0 380 0 0 {name=l38 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} -20 350 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 150 350 0 0 {name=R2
W=0.35
L=210
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 150 320 0 0 {name=l40 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 150 380 0 0 {name=l41 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 130 350 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 300 350 0 0 {name=R3
W=0.35
L=210
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 320 0 0 {name=l43 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 300 380 0 0 {name=l44 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 280 350 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 350 0 0 {name=R4
W=0.35
L=210
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 450 320 0 0 {name=l46 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 450 380 0 0 {name=l47 sig_type=std_logic lab=R4}
C {devices/lab_pin.sym} 430 350 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 350 0 0 {name=R5
W=0.35
L=210
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 320 0 0 {name=l49 sig_type=std_logic lab=R4}
C {devices/lab_pin.sym} 600 380 0 0 {name=l50 sig_type=std_logic lab=R5}
C {devices/lab_pin.sym} 580 350 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 750 350 0 0 {name=R6
W=0.35
L=210
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 750 320 0 0 {name=l52 sig_type=std_logic lab=R5}
C {devices/lab_pin.sym} 750 380 0 0 {name=l53 sig_type=std_logic lab=R6}
C {devices/lab_pin.sym} 730 350 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 350 0 0 {name=R7
W=0.35
L=210
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 900 320 0 0 {name=l55 sig_type=std_logic lab=R6}
C {devices/lab_pin.sym} 900 380 0 0 {name=l56 sig_type=std_logic lab=R7}
C {devices/lab_pin.sym} 880 350 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1050 350 0 0 {name=R8
W=0.35
L=210
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1050 320 0 0 {name=l58 sig_type=std_logic lab=R7}
C {devices/lab_pin.sym} 1050 380 0 0 {name=l59 sig_type=std_logic lab=R8}
C {devices/lab_pin.sym} 1030 350 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 350 0 0 {name=R9
W=0.35
L=210
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 320 0 0 {name=l61 sig_type=std_logic lab=R8}
C {devices/lab_pin.sym} 1200 380 0 0 {name=l62 sig_type=std_logic lab=R9}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1350 350 0 0 {name=R10
W=0.35
L=210
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1350 320 0 0 {name=l64 sig_type=std_logic lab=R9}
C {devices/lab_pin.sym} 1350 380 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1330 350 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {each segment about 205 kOhm, 2.05 MOhm for 10 nA at 27 C} 1420 340 0 0 0.25 0.25 {}
T {Cascode bias legs} 840 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=M9
L=16
W=2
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
C {devices/lab_pin.sym} 920 -630 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l68 sig_type=std_logic lab=VPM}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l69 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l70 sig_type=std_logic lab=VDD}
T {L=16 W=2 for about I0/2, no cascode so start-up needs only VPM} 960 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=M10
L=18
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
C {devices/lab_pin.sym} 920 -230 0 0 {name=l71 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l72 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 920 -170 0 0 {name=l73 sig_type=std_logic lab=CN_TOP}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {weak diode lifts VCN, L=18 as nfet L=20 gives NaN at ss_cold} 960 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M11
L=18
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
C {devices/lab_pin.sym} 920 -30 0 0 {name=l75 sig_type=std_logic lab=CN_MID}
C {devices/lab_pin.sym} 880 0 0 0 {name=l76 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 920 30 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {series third of the weak diode, L=54 in all} 960 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M10B
L=18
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
C {devices/lab_pin.sym} 620 -230 0 0 {name=l155 sig_type=std_logic lab=CN_TOP}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l156 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l157 sig_type=std_logic lab=CN_MID}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {series third of the weak diode} 660 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=M14
L=20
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
C {devices/lab_pin.sym} 1220 -630 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l80 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1220 -570 0 0 {name=l81 sig_type=std_logic lab=PC_MID}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=l82 sig_type=std_logic lab=VDD}
T {series half of the weak pfet diode} 1260 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M15
L=20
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
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l83 sig_type=std_logic lab=PC_MID}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l84 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l85 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l86 sig_type=std_logic lab=VDD}
T {weak diode, drops VPC below the mirror Vsg} 1260 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M12
L=18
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
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l87 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l88 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l89 sig_type=std_logic lab=PC_SINK}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {two thirds of the VCN diode, 1.5 times its current} 1260 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M13
L=18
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l91 sig_type=std_logic lab=PC_SINK}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l92 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {series half of the VPC sink} 1260 -40 0 0 0.25 0.25 {}
T {Output mirror} 1440 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=M16A
L=16
W=4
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
C {devices/lab_pin.sym} 1520 -630 0 0 {name=l95 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l96 sig_type=std_logic lab=VPM}
C {devices/lab_pin.sym} 1520 -570 0 0 {name=l97 sig_type=std_logic lab=OUT_MID}
C {devices/lab_pin.sym} 1520 -600 0 0 {name=l98 sig_type=std_logic lab=VDD}
T {output mirror, two units of W=4 L=16, p = 1} 1560 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=M17
L=0.25
W=8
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
C {devices/lab_pin.sym} 1520 -430 0 0 {name=l99 sig_type=std_logic lab=OUT_MID}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l100 sig_type=std_logic lab=VPC}
C {devices/lab_pin.sym} 1520 -370 0 0 {name=l101 sig_type=std_logic lab=ICHG}
C {devices/lab_pin.sym} 1520 -400 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {cascode as M7, holds the ratio to RAMP = 0.5 V} 1560 -440 0 0 0.25 0.25 {}
T {VBP bias leg} 2040 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -600 0 0 {name=M23
L=4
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
C {devices/lab_pin.sym} 2120 -630 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 -600 0 0 {name=l116 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2120 -570 0 0 {name=l117 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2120 -600 0 0 {name=l118 sig_type=std_logic lab=VDD}
T {W=1 L=4 diode, the VBP reference size} 2160 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=M22
L=4
W=64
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
C {devices/lab_pin.sym} 2120 -230 0 0 {name=l119 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l120 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 2120 -170 0 0 {name=l121 sig_type=std_logic lab=BP_MID}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {cascode as M3} 2160 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M21
L=8
W=16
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
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l123 sig_type=std_logic lab=BP_MID}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l124 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {copy of M2, I0} 2160 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -850 0 0 {name=M5B
L=16
W=4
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
C {devices/lab_pin.sym} 20 -880 0 0 {name=l901 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -850 0 0 {name=l902 sig_type=std_logic lab=VPM}
C {devices/lab_pin.sym} 20 -820 0 0 {name=l903 sig_type=std_logic lab=PA}
C {devices/lab_pin.sym} 20 -850 0 0 {name=l904 sig_type=std_logic lab=VDD}
T {second unit of M5} 60 -890 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -850 0 0 {name=M6B
L=16
W=4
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
C {devices/lab_pin.sym} 320 -880 0 0 {name=l905 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 280 -850 0 0 {name=l906 sig_type=std_logic lab=VPM}
C {devices/lab_pin.sym} 320 -820 0 0 {name=l907 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 320 -850 0 0 {name=l908 sig_type=std_logic lab=VDD}
T {second unit of M6} 360 -890 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -850 0 0 {name=M16B
L=16
W=4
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
C {devices/lab_pin.sym} 1520 -880 0 0 {name=l909 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 -850 0 0 {name=l910 sig_type=std_logic lab=VPM}
C {devices/lab_pin.sym} 1520 -820 0 0 {name=l911 sig_type=std_logic lab=OUT_MID}
C {devices/lab_pin.sym} 1520 -850 0 0 {name=l912 sig_type=std_logic lab=VDD}
T {second unit of M16} 1560 -890 0 0 0.25 0.25 {}
T {Start-up leg} 2340 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -600 0 0 {name=M30
L=8
W=2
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
C {devices/lab_pin.sym} 2420 -630 0 0 {name=l2001 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l2002 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2420 -570 0 0 {name=l2003 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2420 -600 0 0 {name=l2004 sig_type=std_logic lab=VDD}
T {sense mirror diode} 2460 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -600 0 0 {name=M31
L=8
W=3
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
C {devices/lab_pin.sym} 2720 -630 0 0 {name=l2005 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 -600 0 0 {name=l2006 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2720 -570 0 0 {name=l2007 sig_type=std_logic lab=LOW}
C {devices/lab_pin.sym} 2720 -600 0 0 {name=l2008 sig_type=std_logic lab=VDD}
T {1.5 times M30, so LOW stays high until V(R0) passes n VT ln(1.5), about 0.6 I0} 2760 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -800 0 0 {name=M32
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
C {devices/lab_pin.sym} 3020 -830 0 0 {name=l2009 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2980 -800 0 0 {name=l2010 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3020 -770 0 0 {name=l2011 sig_type=std_logic lab=LOW}
C {devices/lab_pin.sym} 3020 -800 0 0 {name=l2012 sig_type=std_logic lab=VDD}
T {sets LOW with EN low, and with EN high its off leakage tips LOW high while no sense current flows} 3060 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M28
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l2013 sig_type=std_logic lab=LOW}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l2014 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l2015 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l2016 sig_type=std_logic lab=VSS}
T {copy of M2 at I0/32, pulls LOW down once V(R0) is up} 2460 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M29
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -30 0 0 {name=l2017 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l2018 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 2720 30 0 0 {name=l2019 sig_type=std_logic lab=VR0}
C {devices/lab_pin.sym} 2720 0 0 0 {name=l2020 sig_type=std_logic lab=VSS}
T {copy of an M1 unit on VR0, I0/64 once the core runs, lowers I0 by about 1.5%} 2760 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -800 0 0 {name=M44
L=0.15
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
C {devices/lab_pin.sym} 3320 -830 0 0 {name=l2021 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3280 -800 0 0 {name=l2022 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3320 -770 0 0 {name=l2023 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 3320 -800 0 0 {name=l2024 sig_type=std_logic lab=VDD}
T {sets OFF with EN low, and with EN high its off leakage holds OFF high while the bias legs carry nothing} 3360 -840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 0 0 0 {name=M45
L=18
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
C {devices/lab_pin.sym} 3320 -30 0 0 {name=l2025 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l2026 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 3320 30 0 0 {name=l2027 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3320 0 0 0 {name=l2028 sig_type=std_logic lab=VSS}
T {copy of the VCN diode, pulls OFF down once the bias legs run} 3360 -40 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -400 0 0 {name=M42
L=1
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
C {devices/lab_pin.sym} 2720 -430 0 0 {name=l2029 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2680 -400 0 0 {name=l2030 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 2720 -370 0 0 {name=l2031 sig_type=std_logic lab=ARMB_MID}
C {devices/lab_pin.sym} 2720 -400 0 0 {name=l2032 sig_type=std_logic lab=VDD}
T {NOR of OFF and LOW} 2760 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=M46
L=1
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
C {devices/lab_pin.sym} 2720 -330 0 0 {name=l2033 sig_type=std_logic lab=ARMB_MID}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l2034 sig_type=std_logic lab=LOW}
C {devices/lab_pin.sym} 2720 -270 0 0 {name=l2035 sig_type=std_logic lab=ARMB}
C {devices/lab_pin.sym} 2720 -300 0 0 {name=l2036 sig_type=std_logic lab=VDD}
T {second series pfet of the NOR} 2760 -340 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -200 0 0 {name=M43
L=1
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
C {devices/lab_pin.sym} 2720 -230 0 0 {name=l2037 sig_type=std_logic lab=ARMB}
C {devices/lab_pin.sym} 2680 -200 0 0 {name=l2038 sig_type=std_logic lab=LOW}
C {devices/lab_pin.sym} 2720 -170 0 0 {name=l2039 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2720 -200 0 0 {name=l2040 sig_type=std_logic lab=VSS}
T {pulls ARMB down while the current is low} 2760 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -400 0 0 {name=M47
L=1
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
C {devices/lab_pin.sym} 3320 -430 0 0 {name=l2041 sig_type=std_logic lab=ARMB}
C {devices/lab_pin.sym} 3280 -400 0 0 {name=l2042 sig_type=std_logic lab=OFF}
C {devices/lab_pin.sym} 3320 -370 0 0 {name=l2043 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3320 -400 0 0 {name=l2044 sig_type=std_logic lab=VSS}
T {pulls ARMB down while the bias legs are off} 3360 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -600 0 0 {name=M33
L=1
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
C {devices/lab_pin.sym} 3020 -630 0 0 {name=l2045 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=l2046 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3020 -570 0 0 {name=l2047 sig_type=std_logic lab=ARM_MID}
C {devices/lab_pin.sym} 3020 -600 0 0 {name=l2048 sig_type=std_logic lab=VDD}
T {NOR of ARMB and ENB drives ARM} 3060 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -400 0 0 {name=M34
L=1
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
C {devices/lab_pin.sym} 3020 -430 0 0 {name=l2049 sig_type=std_logic lab=ARM_MID}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l2050 sig_type=std_logic lab=ARMB}
C {devices/lab_pin.sym} 3020 -370 0 0 {name=l2051 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 3020 -400 0 0 {name=l2052 sig_type=std_logic lab=VDD}
T {second series pfet of the NOR} 3060 -440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -200 0 0 {name=M35
L=1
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
C {devices/lab_pin.sym} 3020 -230 0 0 {name=l2053 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l2054 sig_type=std_logic lab=ARMB}
C {devices/lab_pin.sym} 3020 -170 0 0 {name=l2055 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3020 -200 0 0 {name=l2056 sig_type=std_logic lab=VSS}
T {releases ARM once ARMB rises} 3060 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -200 0 0 {name=M36
L=1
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
C {devices/lab_pin.sym} 3320 -230 0 0 {name=l2057 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l2058 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3320 -170 0 0 {name=l2059 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3320 -200 0 0 {name=l2060 sig_type=std_logic lab=VSS}
T {holds ARM low with EN low} 3360 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=M24
L=2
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
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l2061 sig_type=std_logic lab=VPM}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l2062 sig_type=std_logic lab=ARM}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l2063 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l2064 sig_type=std_logic lab=VSS}
T {injector, fully on while ARM is high, L=2 keeps its off leakage in pA} 2460 -240 0 0 0.25 0.25 {}
T {Enable} 3540 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -600 0 0 {name=M37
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
C {devices/lab_pin.sym} 3620 -630 0 0 {name=l2065 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3580 -600 0 0 {name=l2066 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3620 -570 0 0 {name=l2067 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3620 -600 0 0 {name=l2068 sig_type=std_logic lab=VDD}
T {EN inverter} 3660 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -200 0 0 {name=M38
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
C {devices/lab_pin.sym} 3620 -230 0 0 {name=l2069 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=l2070 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3620 -170 0 0 {name=l2071 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3620 -200 0 0 {name=l2072 sig_type=std_logic lab=VSS}
T {EN inverter} 3660 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -600 0 0 {name=M39
L=1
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
C {devices/lab_pin.sym} 3920 -630 0 0 {name=l2073 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3880 -600 0 0 {name=l2074 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 3920 -570 0 0 {name=l2075 sig_type=std_logic lab=VPM}
C {devices/lab_pin.sym} 3920 -600 0 0 {name=l2076 sig_type=std_logic lab=VDD}
T {holds the mirror off with EN low} 3960 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -600 0 0 {name=M41
L=1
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
C {devices/lab_pin.sym} 4220 -630 0 0 {name=l2077 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4180 -600 0 0 {name=l2078 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 4220 -570 0 0 {name=l2079 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 4220 -600 0 0 {name=l2080 sig_type=std_logic lab=VDD}
T {turns the comparator and one-shot bias off with EN low} 4260 -640 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -200 0 0 {name=M40
L=1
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
C {devices/lab_pin.sym} 3920 -230 0 0 {name=l2081 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 3880 -200 0 0 {name=l2082 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 3920 -170 0 0 {name=l2083 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3920 -200 0 0 {name=l2084 sig_type=std_logic lab=VSS}
T {holds the pair off with EN low} 3960 -240 0 0 0.25 0.25 {}
