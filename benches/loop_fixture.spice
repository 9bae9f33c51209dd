* ----------------------------------------------------------------------------
* loop_fixture.spice : supply, reference and load around sunchill_osc
* ----------------------------------------------------------------------------
* The including deck sets supply_ramp, vdd and vref, and includes sunchill_osc.

* Gear integration, because trapezoidal steps across the reset edges leave
* RAMP up to 0.25 V below ground in some cycles. The tight tolerances hold
* the period to a few ppm from cycle to cycle, and gmin is lowered because
* the default 1 pS across each junction is a tenth of a percent of I0.
.options method=gear reltol=1e-5 abstol=1e-15 gmin=1e-15

* supply ramp through the pad resistance
vsupply vsource 0 pwl(0 0 {supply_ramp} {vdd})
rsupply vsource vdd 10

* bench reference through its source impedance
vref vref_source 0 {vref}
rref vref_source vref 100k
cref vref 0 1p

* loop and the load of the counter input
xdut vdd 0 vref osc sunchill_osc
cosc osc 0 5f
