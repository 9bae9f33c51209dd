* ----------------------------------------------------------------------------
* sunchill.spice : SUNCHILL macro, analog loop and conversion control
* ----------------------------------------------------------------------------
* WINDOW[3:0] and COUNT[15:0] are written WINDOW3 to WINDOW0 and COUNT15 to
* COUNT0. The including deck supplies sunchill_osc and one view of
* sunchill_ctrl, either the standard cells of the gate-level netlist or its
* d_cosim wrapper.

.subckt sunchill VDD VSS VREF CLK_REF RST_N START WINDOW3 WINDOW2 WINDOW1 WINDOW0
+ COUNT15 COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8
+ COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
+ DONE OVERFLOW NOOSC OSC

* relaxation oscillator
xosc VDD VSS VREF OSC sunchill_osc

* divide-by-4 and window counter
xctrl CLK_REF RST_N START WINDOW3 WINDOW2 WINDOW1 WINDOW0 OSC
+ COUNT15 COUNT14 COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8
+ COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
+ DONE OVERFLOW NOOSC VDD VSS sunchill_ctrl

.ends sunchill
