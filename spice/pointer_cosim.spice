* pointer logic, the RTL co-simulated in Icarus

.subckt pointer clk pd d0 d1 d2 d3 dwa_en sel_next0 sel_next1 sel_next2 sel_next3 code0 code1 code2 vdd vss

* The input bridges have no unknown band, because an edge through an unknown
* state is two rising edges to the logic.
* The output delay is the full logic budget from D to SEL_NEXT, so the
* reference switches see the slowest logic that the timing allows.
alogic_in [clk pd dwa_en d0 d1 d2 d3] [lclk lpd len ld0 ld1 ld2 ld3] logic_input
alogic [lclk lpd len ld0 ld1 ld2 ld3] [ls0 ls1 ls2 ls3 lc0 lc1 lc2] pointer_logic
alogic_out [ls0 ls1 ls2 ls3 lc0 lc1 lc2] [sel0_drive sel1_drive sel2_drive sel3_drive code0 code1 code2] logic_output
.model logic_input adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model pointer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pointer.vvp"] delay=1.5n
.model logic_output dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)

* standard-cell output drive and pin loads
rsel0 sel0_drive sel_next0 2k
rsel1 sel1_drive sel_next1 2k
rsel2 sel2_drive sel_next2 2k
rsel3 sel3_drive sel_next3 2k
cpin0 d0 vss 5f
cpin1 d1 vss 5f
cpin2 d2 vss 5f
cpin3 d3 vss 5f
cclk clk vss 5f

.ends
