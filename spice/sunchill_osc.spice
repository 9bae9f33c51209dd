* ----------------------------------------------------------------------------
* sunchill_osc.spice : SUNCHILL relaxation oscillator loop
* ----------------------------------------------------------------------------

.subckt sunchill_osc VDD VSS VREF OSC

* converter and its bias, enabled while the macro has no power-down
xcore VDD VSS VDD RAMP VBP ptat_core

* timing capacitor and reset switch
xcap VSS RAMP RST RSTB timing_cap

* comparator, RAMP against VREF
xcmp VDD VSS RAMP VREF VBP CMP comparator

* reset pulse
xos VDD VSS CMP VBP RST RSTB OSC oneshot

.ends sunchill_osc
