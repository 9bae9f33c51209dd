SUNCHILL loop bench, timing_cap comparator oneshot closed at 1.5 V and 1.95 V
* ----------------------------------------------------------------------------
* loop.spice : relaxation loop delay against supply
* ----------------------------------------------------------------------------

* The loop delay is the period between two reset edges minus the pure charging
* time (VREF - Vstart)/slope. The slope is taken from RAMP 5 us and 25 us after
* the release, and Vstart is that straight line at the release instant, so the
* injection step and the comparator offset fall into the delay.

.param i0ref = 10n
.param tnom0 = 300.15

* Every bench current follows VDD up to 1.2 V, so that the initial operating
* point forces no current into an unpowered node (RAMP would float to 100 V).

* ----------------------------------------------------------------------------
* Temperature and supply readback
* ----------------------------------------------------------------------------
Btemp   tread  0  V = temper
Rtemp   tread  0  1meg
Bvdd    vread  0  V = {vdd}
Rvdd    vread  0  1meg
Bvref   vrread 0  V = {vref}
Rvref   vrread 0  1meg

* ----------------------------------------------------------------------------
* Loop at 1.5 V
* ----------------------------------------------------------------------------
Vsup_a   sup_a   0       PWL(0 0 10u 1.5)
Rsup_a   sup_a   vdd_a   10
Vos_a    vdd_a   vos_a   0
Bbp_a    vbp_a   0       I = {i0ref}*(temper+273.15)/{tnom0}*min(max(v(vdd_a)/1.2, 0), 1)
Rbp_a    vbp_a   vdd_a   10g
XPB_a    vbp_a   vbp_a   vdd_a  vdd_a  sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Bch_a    0       ramp_a  I = {i0ref}*(temper+273.15)/{tnom0}*min(max(v(vdd_a)/1.2, 0), 1)
Rch_a    ramp_a  0       10g
Vref_a   vr_a    0       {vref}
Rref_a   vr_a    inn_a   100k
Cref_a   inn_a   0       1p
Xcap_a   0       ramp_a  rst_a  rstb_a  timing_cap
Xcmp_a   vdd_a   0       ramp_a inn_a   vbp_a  cmp_a  comparator
Xos_a    vos_a   0       cmp_a  vbp_a  rst_a  rstb_a  osc_a  oneshot
Cosc_a   osc_a   0       5f

* ----------------------------------------------------------------------------
* Loop at 1.95 V
* ----------------------------------------------------------------------------
Vsup_b   sup_b   0       PWL(0 0 10u 1.95)
Rsup_b   sup_b   vdd_b   10
Vos_b    vdd_b   vos_b   0
Bbp_b    vbp_b   0       I = {i0ref}*(temper+273.15)/{tnom0}*min(max(v(vdd_b)/1.2, 0), 1)
Rbp_b    vbp_b   vdd_b   10g
XPB_b    vbp_b   vbp_b   vdd_b  vdd_b  sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Bch_b    0       ramp_b  I = {i0ref}*(temper+273.15)/{tnom0}*min(max(v(vdd_b)/1.2, 0), 1)
Rch_b    ramp_b  0       10g
Vref_b   vr_b    0       {vref}
Rref_b   vr_b    inn_b   100k
Cref_b   inn_b   0       1p
Xcap_b   0       ramp_b  rst_b  rstb_b  timing_cap
Xcmp_b   vdd_b   0       ramp_b inn_b   vbp_b  cmp_b  comparator
Xos_b    vos_b   0       cmp_b  vbp_b  rst_b  rstb_b  osc_b  oneshot
Cosc_b   osc_b   0       5f

* ----------------------------------------------------------------------------
* Loop at the corner supply
* ----------------------------------------------------------------------------
Vsup_c   sup_c   0       PWL(0 0 10u {vdd})
Rsup_c   sup_c   vdd_c   10
Vos_c    vdd_c   vos_c   0
Bbp_c    vbp_c   0       I = {i0ref}*(temper+273.15)/{tnom0}*min(max(v(vdd_c)/1.2, 0), 1)
Rbp_c    vbp_c   vdd_c   10g
XPB_c    vbp_c   vbp_c   vdd_c  vdd_c  sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Bch_c    0       ramp_c  I = {i0ref}*(temper+273.15)/{tnom0}*min(max(v(vdd_c)/1.2, 0), 1)
Rch_c    ramp_c  0       10g
Vref_c   vr_c    0       {vref}
Rref_c   vr_c    inn_c   100k
Cref_c   inn_c   0       1p
Xcap_c   0       ramp_c  rst_c  rstb_c  timing_cap
Xcmp_c   vdd_c   0       ramp_c inn_c   vbp_c  cmp_c  comparator
Xos_c    vos_c   0       cmp_c  vbp_c  rst_c  rstb_c  osc_c  oneshot
Cosc_c   osc_c   0       5f

* ----------------------------------------------------------------------------
* One-shot input threshold, DC sweep at both supplies
* ----------------------------------------------------------------------------
Vtrip    tin     0       0
Vsup_ta  vdd_ta  0       1.5
Bbp_ta   vbp_ta  0       I = {i0ref}*(temper+273.15)/{tnom0}
XPB_ta   vbp_ta  vbp_ta  vdd_ta vdd_ta sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xos_ta   vdd_ta  0       tin    vbp_ta rst_ta rstb_ta osc_ta oneshot
Vsup_tb  vdd_tb  0       1.95
Bbp_tb   vbp_tb  0       I = {i0ref}*(temper+273.15)/{tnom0}
XPB_tb   vbp_tb  vbp_tb  vdd_tb vdd_tb sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xos_tb   vdd_tb  0       tin    vbp_tb rst_tb rstb_tb osc_tb oneshot

* ----------------------------------------------------------------------------
* Switch on-resistance and off leakage at the corner supply
* ----------------------------------------------------------------------------
Vron     sw_on   0       50m
Von_g    on_g    0       {vdd}
Xcap_on  0       sw_on   on_g   0       timing_cap
Vleak    sw_off  0       {vref}
Voff_gb  off_gb  0       {vdd}
Xcap_off 0       sw_off  0      off_gb  timing_cap

* Gear integration, since trapezoidal steps ring on the reset edges and
* corrupt the millivolt injection reading.
.option method=gear

.control
set num_threads=1

* one-shot threshold, switch and temperature
* The stretch starts where IN crosses the static threshold of the one-shot,
* taken here from a DC sweep of two spare copies.
save v(tin) v(rst_ta) v(rst_tb) i(Vron) i(Vleak) v(tread)
dc Vtrip 0 1.5 1m
meas dc trip_v_1v5 find v(tin) when v(rst_ta)=0.75 fall=1
meas dc trip_v_1v95 find v(tin) when v(rst_tb)=0.975 fall=1
meas dc ron_a find i(Vron) at=0
meas dc leak_a find i(Vleak) at=0
meas dc temp_c find v(tread) at=0
let ron_ohm = 0.05/abs(ron_a)
let leak_pa = abs(leak_a)*1e12
let i0_na = 10*(temp_c+273.15)/300.15
set trip_a = "$&trip_v_1v5"
set trip_b = "$&trip_v_1v95"
set ron = "$&ron_ohm"
set leak = "$&leak_pa"
set i0 = "$&i0_na"

* closed loops
reset
save v(ramp_a) v(ramp_b) v(ramp_c) v(cmp_a) v(cmp_b) v(cmp_c) v(rst_a) v(rst_b) v(rst_c) v(vread) v(vrread) i(Vos_a) i(Vos_b) i(Vos_c)
tran 1n 240u 0 4n
meas tran vdd_c find v(vread) at=100u
meas tran vref_v find v(vrread) at=100u
let half_c = vdd_c/2
set half = "$&half_c"

* reset edges, one cycle after 100 us
meas tran tr3_a when v(rst_a)=0.75 rise=1 td=100u
meas tran tf3_a when v(rst_a)=0.75 fall=1 td=$&tr3_a
meas tran tr4_a when v(rst_a)=0.75 rise=1 td=$&tf3_a
meas tran tin_a when v(cmp_a)=$trip_a rise=1 td=$&tr3_a
meas tran tr3_b when v(rst_b)=0.975 rise=1 td=100u
meas tran tf3_b when v(rst_b)=0.975 fall=1 td=$&tr3_b
meas tran tr4_b when v(rst_b)=0.975 rise=1 td=$&tf3_b
meas tran tin_b when v(cmp_b)=$trip_b rise=1 td=$&tr3_b
meas tran tr3_c when v(rst_c)=$half rise=1 td=100u
meas tran tf3_c when v(rst_c)=$half fall=1 td=$&tr3_c
meas tran tr4_c when v(rst_c)=$half rise=1 td=$&tf3_c

* ramp samples around the release
let tpre_a = tf3_a-2n
let tpost_a = tf3_a+20n
let t1_a = tf3_a+5u
let t2_a = tf3_a+25u
meas tran vpre_a find v(ramp_a) at=$&tpre_a
meas tran vpost_a find v(ramp_a) at=$&tpost_a
meas tran v1_a find v(ramp_a) at=$&t1_a
meas tran v2_a find v(ramp_a) at=$&t2_a
let tpre_b = tf3_b-2n
let tpost_b = tf3_b+20n
let t1_b = tf3_b+5u
let t2_b = tf3_b+25u
meas tran vpre_b find v(ramp_b) at=$&tpre_b
meas tran vpost_b find v(ramp_b) at=$&tpost_b
meas tran v1_b find v(ramp_b) at=$&t1_b
meas tran v2_b find v(ramp_b) at=$&t2_b
let t1_c = tf3_c+5u
let t2_c = tf3_c+25u
let tpk_c = tr4_c+1u
meas tran v1_c find v(ramp_c) at=$&t1_c
meas tran v2_c find v(ramp_c) at=$&t2_c
meas tran ramp_peak_v max v(ramp_c) from=$&tf3_c to=$&tpk_c
meas tran ios_c avg i(Vos_c) from=$&tr3_c to=$&tr4_c

* loop delay, charging time from the extrapolated start
let slope_a = (v2_a-v1_a)/20u
let slope_b = (v2_b-v1_b)/20u
let slope_c = (v2_c-v1_c)/20u
let charge_a = (vref_v-(v1_a-slope_a*5u))/slope_a
let charge_b = (vref_v-(v1_b-slope_b*5u))/slope_b
let charge_c = (vref_v-(v1_c-slope_c*5u))/slope_c
let delay_us_1v5 = (tr4_a-tr3_a-charge_a)*1e6
let delay_us_1v95 = (tr4_b-tr3_b-charge_b)*1e6
let delay_coef_us_per_v = (delay_us_1v95-delay_us_1v5)/0.45
let period_us = (tr4_c-tr3_c)*1e6
let epsilon = (tr4_c-tr3_c-charge_c)/charge_c
let injection_mv_1v5 = (vpost_a-vpre_a-slope_a*22n)*1e3
let injection_mv_1v95 = (vpost_b-vpre_b-slope_b*22n)*1e3
let stretch_a = (tf3_a-tin_a)*1e9
let stretch_b = (tf3_b-tin_b)*1e9
let stretch_ns = (stretch_a+stretch_b)/2+abs(stretch_a-stretch_b)/2
let c0_pf = $i0*1e-9/slope_c*1e12
let ron_c0_ns = $ron*c0_pf*1e-3
let oneshot_na = abs(ios_c)*1e9

* figures
echo "delay_us_1v5 = $&delay_us_1v5"
echo "delay_us_1v95 = $&delay_us_1v95"
echo "delay_coef_us_per_v = $&delay_coef_us_per_v"
echo "stretch_ns = $&stretch_ns"
echo "stretch_ns_1v5 = $&stretch_a"
echo "stretch_ns_1v95 = $&stretch_b"
echo "injection_mv_1v5 = $&injection_mv_1v5"
echo "injection_mv_1v95 = $&injection_mv_1v95"
echo "epsilon = $&epsilon"
echo "period_us = $&period_us"
echo "ramp_peak_v = $&ramp_peak_v"
echo "trip_v_1v5 = $trip_a"
echo "trip_v_1v95 = $trip_b"
echo "c0_pf = $&c0_pf"
echo "ron_c0_ns = $&ron_c0_ns"
echo "leak_pa = $leak"
echo "oneshot_na = $&oneshot_na"
.endc
.end
