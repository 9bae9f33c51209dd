* SUNCHILL whole loop, frequency and power after power-up
* ----------------------------------------------------------------------------
* whole.spice : whole-loop frequency, power and RAMP peak
* ----------------------------------------------------------------------------

.include $ROOT/spice/sunchill_osc.spice

* supply ramp and loop fixture
.param supply_ramp = 100u
.include $ROOT/benches/loop_fixture.spice

.control
set num_threads=1
save v(osc) v(xdut.ramp) v(vdd) v(vsource) i(vsupply)

* The run ends at 1.9 ms so that nine rising edges after 1.2 ms fit at
* ss_cold (about 15 kHz) whatever the phase of the first one.
tran 20n 1.9m 0 50n

* eight periods ending at the end of the run
let vth = v(vdd)[length(v(vdd))-1]/2
meas tran t_first when v(osc)=$&vth rise=1 from=1.2m
meas tran t_last when v(osc)=$&vth rise=9 from=1.2m
let period = (t_last - t_first)/8
let period_us = period*1e6
let freq_khz = 1e-3/period
let supply_power = -i(vsupply)*v(vsource)
meas tran power_avg avg supply_power from=$&t_first to=$&t_last
let power_uw = power_avg*1e6
meas tran ramp_peak_v max v(xdut.ramp) from=$&t_first to=$&t_last
echo "freq_khz = $&freq_khz"
echo "period_us = $&period_us"
echo "power_uw = $&power_uw"
echo "ramp_peak_v = $&ramp_peak_v"
quit
.endc
.end
