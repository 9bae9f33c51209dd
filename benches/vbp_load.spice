* ----------------------------------------------------------------------------
* vbp_load.spice : comparator and one-shot devices on VBP
* ----------------------------------------------------------------------------

* The devices are copies of comparator M1, M7, M8, M11 and oneshot M1, M4,
* with their drains and sources where they sit while C0 charges (OUT high, RST
* low). Copies rather than the two cells keep the core benches on ptat_core
* alone, so that the drawn core can be signed off by itself.
.subckt vbp_load vdd vbp
vtail  tail  0    {vdd - 0.15}
vp1    p1    0    {vdd - 0.45}
vnb    nb    0    0.5
xtail  tail  vbp  vdd  vdd sky130_fd_pr__pfet_01v8 L=4   W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xload  vdd   vbp  vdd  vdd sky130_fd_pr__pfet_01v8 L=4   W=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xfb    vdd   vbp  vdd  vdd sky130_fd_pr__pfet_01v8 L=8   W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias  nb    vbp  vdd  vdd sky130_fd_pr__pfet_01v8 L=8   W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin    0     vbp  p1   vdd sky130_fd_pr__pfet_01v8 L=1   W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrip  vdd   vbp  vdd  vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
.ends
