SUNCHILL ptat_core start-up and supply testbench
* ----------------------------------------------------------------------------
* core.spice : converter core testbench
* ----------------------------------------------------------------------------

* Gear integration and a low gmin are needed here. Trapezoidal ringing on the
* ICHG pole and the default 1 pS junction gmin each move I0 by about 0.05%,
* which is the size of the supply effect being measured.
.options reltol=1e-5 abstol=1e-15 method=gear gmin=1e-15

* ----------------------------------------------------------------------------
* Comparator and one-shot bias loads
* ----------------------------------------------------------------------------
.subckt bias_load vdd vbp vbn mid
xp1 dp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 dp2 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp3 dp3 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp4 dp4 vbp vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
rp1 dp1 mid 100k
rp2 dp2 mid 100k
rp3 dp3 mid 100k
rp4 dp4 mid 100k
xn1 dn1 vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 dn2 vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
rn1 dn1 mid 100k
rn2 dn2 mid 100k
cvbp vbp 0 150f
.ends

vmid mid 0 0.9

* ----------------------------------------------------------------------------
* Start-up copy, 1 ms ramp to the corner supply
* ----------------------------------------------------------------------------
vsup   sup   0     pwl(0 0 1m {vdd})
rsup   sup   vdd   10
xcore  vdd   0     ichg vbp vbn ptat_core
xload  vdd   vbp   vbn mid bias_load
cchg   ichg  0     1p
rchg   ichg  hold  10k
vchg   hold  0     0.2

* ----------------------------------------------------------------------------
* Supply copy, 1.5, 1.8 and 1.95 V plateaus after start-up
* ----------------------------------------------------------------------------
vstep    sup2   0      pwl(0 0 1m 1.8 2.0m 1.8 2.01m 1.5 2.6m 1.5 2.61m 1.8 3.2m 1.8 3.21m 1.95)
rsup2    sup2   vdd2   10
xsupply  vdd2   0      ichg2 vbp2 vbn2 ptat_core
xload2   vdd2   vbp2   vbn2 mid bias_load
cchg2    ichg2  0      1p
rchg2    ichg2  hold2  10k
vchg2    hold2  0      0.2

.control
set num_threads=1
save i(vchg) i(vchg2) v(xcore.vr0) @m.xcore.xm24.msky130_fd_pr__nfet_01v8[id]
tran 2u 4m 0 5u

* Start-up
let ichg = i(vchg)
let inject = @m.xcore.xm24.msky130_fd_pr__nfet_01v8[id]
meas tran ifinal find ichg at=4m
meas tran vr0 find v(xcore.vr0) at=4m
meas tran ileak find inject at=4m
let band = abs(ichg / ifinal - 1) - 0.01
meas tran tstart when band=0 cross=last
meas tran tcore when ichg=0.1*ifinal cross=1
meas tran ipeak max inject from=0 to=tcore

let start_ms          = tstart * 1e3
let i0_na             = ifinal * 1e9
let vr0_mv            = vr0 * 1e3
let startup_leak_pa   = ileak * 1e12
let startup_inject_na = ipeak * 1e9
echo start_ms = $&start_ms
echo i0_na = $&i0_na
echo vr0_mv = $&vr0_mv
echo startup_leak_pa = $&startup_leak_pa
echo startup_inject_na = $&startup_inject_na

* Supply plateaus, read 50 us before each edge
let isup = i(vchg2)
meas tran i150 find isup at=2.55m
meas tran i180 find isup at=3.15m
meas tran i195 find isup at=3.95m
meas tran i150a find isup at=2.45m
meas tran i180a find isup at=3.05m
meas tran i195a find isup at=3.85m
let supply_pct_per_v = 100 * (i195 - i150) / i180 / 0.45
let drift150 = abs(i150 / i150a - 1)
let drift180 = abs(i180 / i180a - 1)
let drift195 = abs(i195 / i195a - 1)
let supply_drift_pct = 100 * max(drift150, max(drift180, drift195))
echo supply_pct_per_v = $&supply_pct_per_v
echo supply_drift_pct = $&supply_drift_pct
.endc

.end
