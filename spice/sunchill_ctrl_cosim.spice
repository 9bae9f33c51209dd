* ----------------------------------------------------------------------------
* sunchill_ctrl_cosim.spice : gate-level control through d_cosim
* ----------------------------------------------------------------------------
* The including deck sets vdd, and compiles the gate-level netlist with
* spice/sunchill_ctrl_cosim.v into sunchill_ctrl.vvp in its run folder.
* Node lists run from the most significant bit of each d_cosim vector.

.subckt sunchill_ctrl CLK_REF RST_N START WINDOW3 WINDOW2 WINDOW1 WINDOW0 OSC
+ COUNT15 COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8
+ COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
+ DONE OVERFLOW NOOSC VPWR VGND

* input pin loads, about one clock pin of dfrtp_1 each
cclk    CLK_REF  VGND  2f
crst    RST_N    VGND  2f
cstart  START    VGND  2f
cwin3   WINDOW3  VGND  2f
cwin2   WINDOW2  VGND  2f
cwin1   WINDOW1  VGND  2f
cwin0   WINDOW0  VGND  2f
cosc    OSC      VGND  2f

* inputs at half the supply
ain [CLK_REF RST_N START WINDOW3 WINDOW2 WINDOW1 WINDOW0 OSC]
+   [d_clk d_rst d_start d_win3 d_win2 d_win1 d_win0 d_osc] ctrl_in
.model ctrl_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* gate-level netlist in Icarus
alogic [d_clk d_rst d_start d_win3 d_win2 d_win1 d_win0 d_osc]
+      [d_noosc d_ovf d_done d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8
+       d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["sunchill_ctrl.vvp"]

* outputs with the edges of a small buffer
aout [d_noosc d_ovf d_done d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8
+     d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+    [NOOSC OVERFLOW DONE COUNT15 COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8
+     COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n

.ends sunchill_ctrl
