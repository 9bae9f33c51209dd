* SUNCHILL start-up, oscillator periods after a 1 ms supply ramp
* ----------------------------------------------------------------------------
* startup.spice : oscillator start-up from a 1 ms supply ramp
* ----------------------------------------------------------------------------

.include $ROOT/spice/sunchill_osc.spice

* Gear integration, because trapezoidal steps across the reset edges leave
* RAMP up to 0.25 V below ground in some cycles. The tight tolerances hold
* the period to a few ppm from cycle to cycle, and gmin is lowered because
* the default 1 pS across each junction is a tenth of a percent of I0.
.options method=gear reltol=1e-5 abstol=1e-15 gmin=1e-15

vsupply vsource 0 pwl(0 0 1m {vdd})
rsupply vsource vdd 10

vref vref_source 0 {vref}
rref vref_source vref 100k
cref vref 0 1p

xdut vdd 0 vref osc sunchill_osc
cosc osc 0 5f

.control
set num_threads=1
save v(osc)
tran 20n 3m 0 100n
wrdata osc.txt v(osc)
quit
.endc
.end
