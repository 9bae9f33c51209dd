SUNCHILL RAMP leakage against the charging current
* ----------------------------------------------------------------------------
* leakage.spice : RAMP leakage as a share of I0
* ----------------------------------------------------------------------------

.options reltol=1e-5 abstol=1e-15 method=gear gmin=1e-15

* RAMP is split from ICHG and both are held 50 mV below VREF, near where the
* switch drain sees its largest voltage in the ramp. Every device that hangs
* on RAMP in the loop hangs on it here, with the comparator and one-shot in
* their ramp state, so the switch gate sits where the one-shot holds it.

vsup   sup    0     pwl(0 0 1m {vdd})
rsup   sup    vdd   10

xcore  vdd    0     vdd   ichg vbp ptat_core
vchg   ichg   0     {vref - 50m}

vramp  ramp   0     {vref - 50m}
vref   vref_source 0 {vref}
rref   vref_source inn 100k
cref   inn    0     1p
xcap   0      ramp  rst rstb timing_cap
xcmp   vdd    0     ramp inn vbp cmp comparator
xos    vdd    0     cmp vbp rst rstb osc oneshot
cosc   osc    0     5f

.control
set num_threads=1
save i(vchg) i(vramp) v(rst)
tran 5u 2m 0 5u

meas tran ichg find i(vchg) at=2m
meas tran iramp find i(vramp) at=2m
meas tran vrst find v(rst) at=2m
let i0_na = ichg * 1e9
let ramp_leak_pa = abs(iramp) * 1e12
let ramp_leak_ppm = abs(iramp / ichg) * 1e6
echo i0_na = $&i0_na
echo ramp_leak_pa = $&ramp_leak_pa
echo ramp_leak_ppm = $&ramp_leak_ppm
echo rst_v = $&vrst
.endc

.end
