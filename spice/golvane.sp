* golvane top: every block but the coil, which joins at LP, LN and its centre tap at VDD
* logic ports are driven by the control logic (a bench drives them until the logic exists)
.subckt golvane VDD VSS REF_IN CLK_OUT LP LN
+ BIAS_EN OSC_EN HOLD PRESET B0 B1 B2 B3
+ P0 P1 P2 P3 S0 S1 S2 S3 RESTART
+ WINDOW COUNT_CLEAR COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5
+ COUNT6 COUNT7 COUNT8 COUNT9 COUNT10 COUNT11
+ OUT_EN GATE_CLEAR REF80 PRESENT DIV80 LATE VLOW VHIGH

* bias
xbias VDD VSS BIAS_EN ib_pump ib_osc ib_amp ib_buf vpreset bias
* spare output sunk the way a consumer would, so its mirror sits at its working point
xspare ib_buf ib_buf VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference path
xrefbuf VDD VSS REF_IN ref REF80 PRESENT refbuf
xpfd VDD VSS ref div up upb dn dnb LATE pfd

* pump and filter
xpump VDD VSS up upb dn dnb HOLD PRESET vpreset ib_pump vctrl dummy pump
xpumpamp VDD VSS vctrl dummy ib_amp pumpamp
xfilter vctrl VSS filter

* oscillator and tank buffers
xosc VDD VSS LP LN vctrl B0 B1 B2 B3 OSC_EN ib_osc osc
xtankbuf VDD VSS LP LN ckp ckn OSC_EN tankbuf

* divider
xprescaler VDD VSS ckp mc prescaled prescaler
xcounters VDD VSS prescaled P0 P1 P2 P3 S0 S1 S2 S3 RESTART mc div DIV80 counters

* band-search counter
xfcount VDD VSS prescaled WINDOW COUNT_CLEAR COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5
+ COUNT6 COUNT7 COUNT8 COUNT9 COUNT10 COUNT11 fcount

* output gate
xoutgate VDD VSS ckn OUT_EN GATE_CLEAR CLK_OUT outgate

* VCTRL window monitor, enabled with the oscillator
xvmon VDD VSS OSC_EN vctrl VLOW VHIGH vmon

* estimated wire loads
* short runs inside a block column are 5 fF, runs across the floorplan 10 to 30 fF
cw_ref ref VSS 15f
cw_div div VSS 15f
cw_up up VSS 5f
cw_upb upb VSS 5f
cw_dn dn VSS 5f
cw_dnb dnb VSS 5f
cw_dummy dummy VSS 5f
cw_vctrl vctrl VSS 20f
cw_vctrl_vmon vctrl VSS 5f
cw_vpreset vpreset VSS 10f
cw_ib_pump ib_pump VSS 10f
cw_ib_osc ib_osc VSS 20f
cw_ib_amp ib_amp VSS 10f
cw_ib_buf ib_buf VSS 5f
cw_lp LP VSS 10f
cw_ln LN VSS 10f
cw_ckp ckp VSS 5f
cw_ckn ckn VSS 15f
cw_mc mc VSS 3f
cw_prescaled prescaled VSS 10f
cw_ref80 REF80 VSS 10f
cw_present PRESENT VSS 10f
cw_div80 DIV80 VSS 10f
cw_late LATE VSS 10f
cw_vlow VLOW VSS 10f
cw_vhigh VHIGH VSS 10f
.ends golvane
