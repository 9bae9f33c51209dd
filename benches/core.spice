SUNCHILL ptat_core start-up, supply and step testbench
* ----------------------------------------------------------------------------
* core.spice : converter core testbench
* ----------------------------------------------------------------------------

* Gear integration and a low gmin are needed here. Trapezoidal ringing on the
* ICHG pole and the default 1 pS junction gmin each move I0 by about 0.05%,
* which is the size of the supply effect being measured.
.options reltol=1e-5 abstol=1e-15 method=gear gmin=1e-15

.include benches/vbp_load.spice

* ----------------------------------------------------------------------------
* Start-up copy, 1 ms ramp to the corner supply
* ----------------------------------------------------------------------------
vsup   sup   0     pwl(0 0 1m {vdd})
rsup   sup   vdd   10
xcore  vdd   0     vdd   ichg vbp ptat_core
xload  vdd   vbp   vbp_load
cchg   ichg  0     1p
rchg   ichg  hold  10k
vchg   hold  0     0.2

* Start-up injector replica. The injector is read through a copy of its
* device driven by the core's own ARM and VPM nets, since a device probe does
* not survive the extraction.
earm   rep_g  0    xcore.arm  0  1
evpm   rep_d  0    xcore.vpm  0  1
vrep   rep_d  rep_dm  0
xrep   rep_dm rep_g 0 0 sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Supply copy, 1.5, 1.8 and 1.95 V plateaus after start-up
* ----------------------------------------------------------------------------
vstep    sup2   0      pwl(0 0 1m 1.8 2.0m 1.8 2.01m 1.5 2.6m 1.5 2.61m 1.8 3.2m 1.8 3.21m 1.95)
rsup2    sup2   vdd2   10
xsupply  vdd2   0      vdd2   ichg2 vbp2 ptat_core
xload2   vdd2   vbp2   vbp_load
cchg2    ichg2  0      1p
rchg2    ichg2  hold2  10k
vchg2    hold2  0      0.2

.control
set num_threads=1
save i(vchg) i(vchg2) v(xcore.vr0) i(vrep)
tran 2u 4m 0 2u

* start-up
let ichg = i(vchg)
let inject = i(vrep)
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

* supply plateaus, each read 50 us before the next edge
let isup = i(vchg2)
meas tran i150 find isup at=2.55m
meas tran i180 find isup at=3.15m
meas tran i195 find isup at=3.95m
let supply_pct_per_v = 100 * (i195 - i150) / i180 / 0.45
echo supply_pct_per_v = $&supply_pct_per_v

* supply steps, judged by the post script
wrdata steps.txt isup
.endc

.end
