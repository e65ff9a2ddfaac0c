* tourdwa top level

.subckt tourdwa vdd vss vinp vinn vref clk pd dwa_en code0 code1 code2

* references and bias
xbias vref pd ib1 ib2 ilad pbias nbias pcas ncas vcm1 vdd vss bias

* loop filter
xfilter vinp vinn vgp vgn q0 qb0 q1 qb1 q2 qb2 q3 qb3 v2p v2n vcm1 vcmr ib1 ib2 pd vdd vss loop_filter

* feedback DAC, a high code pulls current out of vgp
xdac0 q0 qb0 vgn vgp pbias nbias pcas ncas pd vdd vss dac_unit
xdac1 q1 qb1 vgn vgp pbias nbias pcas ncas pd vdd vss dac_unit
xdac2 q2 qb2 vgn vgp pbias nbias pcas ncas pd vdd vss dac_unit
xdac3 q3 qb3 vgn vgp pbias nbias pcas ncas pd vdd vss dac_unit

* retime every DAC edge at one clock phase after the slowest decision
* The unit lines and C_eld then move at a delay that no overdrive changes.
xdacclock clk_logic pd ckr ckrb vsw vss dac_clock
xretime0 d0 db0 ckr ckrb q0 qb0 vsw vss dac_latch
xretime1 d1 db1 ckr ckrb q1 qb1 vsw vss dac_latch
xretime2 d2 db2 ckr ckrb q2 qb2 vsw vss dac_latch
xretime3 d3 db3 ckr ckrb q3 qb3 vsw vss dac_latch

* quantizer and clocks
xquantizer v2p v2n ilad vcmr cka ckb lea leb pd sel0 sel1 sel2 sel3 d0 db0 d1 db1 d2 db2 d3 db3 vsw vss quantizer
xclock clk pd cka ckb lea leb clk_logic vsw vdd vss clock_gen

* pointer logic: spice/pointer_cosim.spice co-simulates the RTL, and
* build/logic/pointer_cells.spice is the same RTL on the kit's cells
xlogic clk_logic pd d0 d1 d2 d3 dwa_en sel0 sel1 sel2 sel3 code0 code1 code2 vdd vss pointer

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
cwq0 q0 vss 20f
cwq1 q1 vss 20f
cwq2 q2 vss 20f
cwq3 q3 vss 20f
cwqb0 qb0 vss 20f
cwqb1 qb1 vss 20f
cwqb2 qb2 vss 20f
cwqb3 qb3 vss 20f
cwckr ckr vss 30f
cwckrb ckrb vss 30f
cwgp vgp vss 40f
cwgn vgn vss 40f

.ends
