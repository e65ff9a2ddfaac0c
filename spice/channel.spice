* quantizer channel

.subckt channel vinp vinn tap0 tap1 tap2 tap3 sel0 sel1 sel2 sel3 clk le pd o0p o0n o1p o1n o2p o2n o3p o3n vdd vss

* select latch and reference switches
xswitch tap0 tap1 tap2 tap3 sel0 sel1 sel2 sel3 le pd refp0 refn0 refp1 refn1 refp2 refn2 refp3 refn3 vdd vss ref_switch

* comparators
xc0 vinp vinn refp0 refn0 clk o0p o0n vdd vss strongarm
xc1 vinp vinn refp1 refn1 clk o1p o1n vdd vss strongarm
xc2 vinp vinn refp2 refn2 clk o2p o2n vdd vss strongarm
xc3 vinp vinn refp3 refn3 clk o3p o3n vdd vss strongarm

.ends
