* ----------------------------------------------------------------------------
* conversion_fixture.spice : supply, clocks and loads around the macro
* ----------------------------------------------------------------------------
* The including deck sets vdd, vref, window_code and the timing parameters
* below, and includes the macro with one view of sunchill_ctrl.

.param ref_hz      = 32768
.param edge        = 10n
.param clock_gain  = {2.197/(edge*6.283185307*ref_hz)}
.param edge_tau    = {edge/2.197}

* supply ramp through the pad resistance
vsupply vsource 0 pwl(0 0 {supply_ramp} {vdd})
rsupply vsource vdd 10

* bench reference through its source impedance
vref vref_source 0 {vref}
rref vref_source vref 100k
cref vref 0 1p

* Reference clock, reset and start from a 1 kOhm driver each. The edges are
* tanh shapes of 10 ns (10% to 90%) with no corner in them, because a source
* corner is a breakpoint, and under gear integration a dfrtp_1 of the kit's
* cells shows a full-swing spike on Q at a breakpoint on its falling clock
* edge, which clocks the next stage.
bclk    clk_source   0  V = {vdd/2}*(1 - tanh({clock_gain}*cos(6.283185307*{ref_hz}*time)))
rclk    clk_source   clk_ref  1k
brst    rst_source   0  V = {vdd/2}*(1 + tanh((time - {t_reset})/{edge_tau}))
rrst    rst_source   rst_n    1k
bstart  start_source 0  V = {vdd/2}*(tanh((time - {t_start})/{edge_tau})
+                           - tanh((time - {t_start} - {start_width})/{edge_tau}))
rstart  start_source start    1k

* window code tied through 1 kOhm
vwin3 win3_source 0 {vdd*floor(window_code/8)}
vwin2 win2_source 0 {vdd*(floor(window_code/4)-2*floor(window_code/8))}
vwin1 win1_source 0 {vdd*(floor(window_code/2)-2*floor(window_code/4))}
vwin0 win0_source 0 {vdd*(window_code-2*floor(window_code/2))}
rwin3 win3_source window3 1k
rwin2 win2_source window2 1k
rwin1 win1_source window1 1k
rwin0 win0_source window0 1k

* macro
xdut vdd 0 vref clk_ref rst_n start window3 window2 window1 window0
+    count15 count14 count13 count12 count11 count10 count9 count8
+    count7 count6 count5 count4 count3 count2 count1 count0
+    done overflow noosc osc sunchill

* loads of the next stage
cosc  osc       0 5f
cdone done      0 5f
covf  overflow  0 5f
cnoosc noosc    0 5f
c15 count15 0 5f
c14 count14 0 5f
c13 count13 0 5f
c12 count12 0 5f
c11 count11 0 5f
c10 count10 0 5f
c9  count9  0 5f
c8  count8  0 5f
c7  count7  0 5f
c6  count6  0 5f
c5  count5  0 5f
c4  count4  0 5f
c3  count3  0 5f
c2  count2  0 5f
c1  count1  0 5f
c0  count0  0 5f
