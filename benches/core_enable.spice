SUNCHILL ptat_core start from a ramp and from EN, and EN low, for mismatch
* ----------------------------------------------------------------------------
* core_enable.spice : converter core start and enable
* ----------------------------------------------------------------------------

.options reltol=1e-5 abstol=1e-15 method=gear gmin=1e-15

.include benches/vbp_load.spice

* core with its loads, ICHG held at 0.2 V through 10 kOhm
.subckt start_case sup en ichg
rsup   sup   vdd   10
xcore  vdd   0     en    ichg  vbp  ptat_core
xload  vdd   vbp   vbp_load
cchg   ichg  0     1p
rchg   ichg  hold  10k
vchg   hold  0     0.2
.ends

* ----------------------------------------------------------------------------
* Start from a 1 ms supply ramp, and from EN on a steady supply
* ----------------------------------------------------------------------------

* EN rises at 2 ms and falls again at 3.5 ms. The disabled core is read from
* 2.5 ms later, once the cascode bias has discharged through its diodes.
vramp  sramp  0  pwl(0 0 1m {vdd})
vsen   sen    0  pwl(0 0 1m {vdd})
venab  enab   0  pwl(0 0 2m 0 2.00001m {vdd} 3.5m {vdd} 3.50001m 0)

xramp  sramp  sramp  iramp  start_case
xen    sen    enab   ien    start_case

* injector replica on the enabled core's own ARM and VPM
earm   rep_g  0      xen.xcore.arm  0  1
evpm   rep_d  0      xen.xcore.vpm  0  1
vrep   rep_d  rep_dm 0
xrep   rep_dm rep_g  0  0  sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1

* Every supply is 0 V at t = 0, so the run starts from the zero state. An
* operating point there converged only through the transient fallback at
* ss_cold over mismatch.
save i(v.xramp.vchg) i(v.xen.vchg) i(vsen) i(vrep)
tran 10u 6.5m 0 10u uic

* last exit from the 1% band before EN falls
meas tran iramp find i(v.xramp.vchg) at=3.4m
meas tran ien   find i(v.xen.vchg)   at=3.4m
let bramp = abs(i(v.xramp.vchg) / iramp - 1) - 0.01
let ben   = abs(i(v.xen.vchg)   / ien   - 1) - 0.01
meas tran tramp when bramp=0 cross=last to=3.4m
meas tran ten   when ben=0   cross=last to=3.4m
let ramp_ms = (tramp - 1m) * 1e3
let en_ms   = (ten - 2m) * 1e3
echo ramp_ms = $&ramp_ms
echo en_ms = $&en_ms

* settling before the supply is final counts as none
compose cases values ramp_ms en_ms 0
let start_after_final_ms = vecmax(cases)
echo start_after_final_ms = $&start_after_final_ms

* disabled core, 2.5 ms after EN falls
meas tran isup_off avg i(vsen) from=6m to=6.5m
meas tran ichg_off avg i(v.xen.vchg) from=6m to=6.5m
meas tran irep_off avg i(vrep) from=6m to=6.5m
let en_low_supply_na = -isup_off * 1e9
let en_low_ichg_pa   = ichg_off * 1e12
let en_low_inject_pa = irep_off * 1e12
echo en_low_supply_na = $&en_low_supply_na
echo en_low_ichg_pa = $&en_low_ichg_pa
echo en_low_inject_pa = $&en_low_inject_pa
.endc

.end
