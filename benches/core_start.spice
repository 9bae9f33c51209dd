SUNCHILL ptat_core start-up from supply ramps, a sag and EN
* ----------------------------------------------------------------------------
* core_start.spice : converter core start-up cases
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
* Cases, each on its own supply
* ----------------------------------------------------------------------------

* Each case is judged from the moment its supply, or its EN, is final. The sag
* falls to 1.0 V, below what the core needs, and holds there for 1 ms.
vfast  sfast  0  pwl(0 0 1u {vdd})
vramp  sramp  0  pwl(0 0 1m {vdd})
vslow  sslow  0  pwl(0 0 10m {vdd})
vlong  slong  0  pwl(0 0 100m {vdd})
vsag   ssag   0  pwl(0 0 1m {vdd} 3m {vdd} 3.1m 1.0 4.1m 1.0 4.2m {vdd})
ven    sen    0  pwl(0 0 1m {vdd})
venab  enab   0  pwl(0 0 3m 0 3.00001m {vdd})

xfast  sfast  sfast  ifast  start_case
xramp  sramp  sramp  iramp  start_case
xslow  sslow  sslow  islow  start_case
xlong  slong  slong  ilong  start_case
xsag   ssag   ssag   isag   start_case
xen    sen    enab   ien    start_case

.control
set num_threads=1
save i(v.xfast.vchg) i(v.xramp.vchg) i(v.xslow.vchg) i(v.xlong.vchg) i(v.xsag.vchg) i(v.xen.vchg)
tran 10u 103m 0 10u

* last exit from the 1% band around the current at the end
meas tran ifast find i(v.xfast.vchg) at=103m
meas tran iramp find i(v.xramp.vchg) at=103m
meas tran islow find i(v.xslow.vchg) at=103m
meas tran ilong find i(v.xlong.vchg) at=103m
meas tran isag  find i(v.xsag.vchg)  at=103m
meas tran ien   find i(v.xen.vchg)   at=103m
let bfast = abs(i(v.xfast.vchg) / ifast - 1) - 0.01
let bramp = abs(i(v.xramp.vchg) / iramp - 1) - 0.01
let bslow = abs(i(v.xslow.vchg) / islow - 1) - 0.01
let blong = abs(i(v.xlong.vchg) / ilong - 1) - 0.01
let bsag  = abs(i(v.xsag.vchg)  / isag  - 1) - 0.01
let ben   = abs(i(v.xen.vchg)   / ien   - 1) - 0.01
meas tran tfast when bfast=0 cross=last
meas tran tramp when bramp=0 cross=last
meas tran tslow when bslow=0 cross=last
meas tran tlong when blong=0 cross=last
meas tran tsag  when bsag=0  cross=last
meas tran ten   when ben=0   cross=last

let fast_ms = (tfast - 1u) * 1e3
let ramp_ms = (tramp - 1m) * 1e3
let slow_ms = (tslow - 10m) * 1e3
let long_ms = (tlong - 100m) * 1e3
let sag_ms  = (tsag - 4.2m) * 1e3
let en_ms   = (ten - 3m) * 1e3
echo fast_ms = $&fast_ms
echo ramp_ms = $&ramp_ms
echo slow_ms = $&slow_ms
echo long_ms = $&long_ms
echo sag_ms = $&sag_ms
echo en_ms = $&en_ms

* settling before the supply is final counts as none
compose cases values fast_ms ramp_ms slow_ms long_ms sag_ms en_ms 0
let start_after_final_ms = vecmax(cases)
echo start_after_final_ms = $&start_after_final_ms
.endc

.end
