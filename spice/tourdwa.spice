* tourdwa top level

.subckt tourdwa vdd vss vinp vinn vref clk pd dwa_en code0 code1 code2

* references and bias
xbias vref pd ib1 ib2 ilad pbias nbias pcas ncas vcm1 vdd vss bias

* loop filter
xfilter vinp vinn vgp vgn d0 db0 d1 db1 d2 db2 d3 db3 v2p v2n vcm1 vcmr ib1 ib2 pd vdd vss loop_filter

* feedback DAC, a high code pulls current out of vgp
xdac0 d0 db0 vgn vgp pbias nbias pcas ncas pd vdd vss dac_unit
xdac1 d1 db1 vgn vgp pbias nbias pcas ncas pd vdd vss dac_unit
xdac2 d2 db2 vgn vgp pbias nbias pcas ncas pd vdd vss dac_unit
xdac3 d3 db3 vgn vgp pbias nbias pcas ncas pd vdd vss dac_unit

* quantizer and clocks
xquantizer v2p v2n ilad vcmr cka ckb lea leb pd sel0 sel1 sel2 sel3 d0 db0 d1 db1 d2 db2 d3 db3 vsw vss quantizer
xclock clk pd cka ckb lea leb clk_logic vsw vdd vss clock_gen

* pointer logic, co-simulated
* The input bridges have no unknown band, because an edge through an unknown
* state is two rising edges to the logic.
* The output delay is the full logic budget from D to SEL_NEXT, so the
* reference switches see the slowest logic that the timing allows.
alogic_in [clk_logic pd dwa_en d0 d1 d2 d3] [lclk lpd len ld0 ld1 ld2 ld3] logic_input
alogic [lclk lpd len ld0 ld1 ld2 ld3] [ls0 ls1 ls2 ls3 lc0 lc1 lc2] pointer_logic
alogic_out [ls0 ls1 ls2 ls3 lc0 lc1 lc2] [sel0_drive sel1_drive sel2_drive sel3_drive code0 code1 code2] logic_output
.model logic_input adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model pointer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/pointer.vvp"] delay=1.5n
.model logic_output dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)

* estimated wire loads on V2, the code lines and the DAC outputs
cwv2p v2p vss 30f
cwv2n v2n vss 30f
cwd0 d0 vss 20f
cwd1 d1 vss 20f
cwd2 d2 vss 20f
cwd3 d3 vss 20f
cwdb0 db0 vss 20f
cwdb1 db1 vss 20f
cwdb2 db2 vss 20f
cwdb3 db3 vss 20f
cwgp vgp vss 40f
cwgn vgn vss 40f

* standard-cell output drive and pin loads
rsel0 sel0_drive sel0 2k
rsel1 sel1_drive sel1 2k
rsel2 sel2_drive sel2 2k
rsel3 sel3_drive sel3 2k
cpin0 d0 vss 5f
cpin1 d1 vss 5f
cpin2 d2 vss 5f
cpin3 d3 vss 5f
cclk clk_logic vss 5f

.ends
