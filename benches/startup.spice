* SUNCHILL start-up, oscillator periods after a 1 ms supply ramp
* ----------------------------------------------------------------------------
* startup.spice : oscillator start-up from a 1 ms supply ramp
* ----------------------------------------------------------------------------

.include $ROOT/spice/sunchill_osc.spice

* supply ramp and loop fixture
.param supply_ramp = 1m
.include $ROOT/benches/loop_fixture.spice

.control
set num_threads=1
save v(osc)
tran 20n 3m 0 100n
wrdata osc.txt v(osc)
quit
.endc
.end
