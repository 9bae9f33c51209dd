SUNCHILL ptat_core injector with the core held off
* ----------------------------------------------------------------------------
* core_held.spice : converter core injector with the core off
* ----------------------------------------------------------------------------

.options reltol=1e-5 abstol=1e-15 method=gear gmin=1e-12

.include benches/vbp_load.spice

* VPM is held at VDD by a source on the inner net, which keeps every mirror
* off, so the source carries exactly what the injector pulls from VPM. The
* core's inner nodes then sit behind off devices, so the sweep runs with the
* kit's usual gmin, against which the injector's microamps are exact.
vheld  vheld  0      {vdd}
xheld  vheld  0      vheld  iheld  vbph  ptat_core
xloadh vheld  vbph   vbp_load
vichgh iheld  0      0.2
vhold  xheld.vpm  vheld  0

.control
set num_threads=1

* least injector current over 1.5 to 1.95 V
dc vheld 1.5 1.95 0.05
let inject = -i(vhold)
meas dc iheld_min min inject
let inject_off_na = iheld_min * 1e9
echo inject_off_na = $&inject_off_na
.endc

.end
