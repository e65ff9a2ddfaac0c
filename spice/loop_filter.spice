* two-integrator feed-forward loop filter

* resistors and capacitors of both integrators
.subckt filter_network vinp vinn vgp vgn v1p v1n g2p g2n v2p v2n d0 db0 d1 db1 d2 db2 d3 db3 vss

* R_in 7.35 kohm at tt, 7 units of the bias block's R_ref unit. R_ref is
* 28 + 4/7 units, so R_ref/(4 R_in) carries the resonator's 1 + g at the pins.
xrinp1 vinp rinp1 vss rsil w=1u l=151.6u m=1 b=0
xrinp2 rinp1 rinp2 vss rsil w=1u l=151.6u m=1 b=0
xrinp3 rinp2 rinp3 vss rsil w=1u l=151.6u m=1 b=0
xrinp4 rinp3 rinp4 vss rsil w=1u l=151.6u m=1 b=0
xrinp5 rinp4 rinp5 vss rsil w=1u l=151.6u m=1 b=0
xrinp6 rinp5 rinp6 vss rsil w=1u l=151.6u m=1 b=0
xrinp7 rinp6 vgp vss rsil w=1u l=151.6u m=1 b=0
xrinn1 vinn rinn1 vss rsil w=1u l=151.6u m=1 b=0
xrinn2 rinn1 rinn2 vss rsil w=1u l=151.6u m=1 b=0
xrinn3 rinn2 rinn3 vss rsil w=1u l=151.6u m=1 b=0
xrinn4 rinn3 rinn4 vss rsil w=1u l=151.6u m=1 b=0
xrinn5 rinn4 rinn5 vss rsil w=1u l=151.6u m=1 b=0
xrinn6 rinn5 rinn6 vss rsil w=1u l=151.6u m=1 b=0
xrinn7 rinn6 vgn vss rsil w=1u l=151.6u m=1 b=0

* C1 1.42 pF, 200 fC per T is one unit of x1 (0.14 V per side)
* The 1.3 times larger C1 keeps V1 within 0.40 +- 0.23 V at ff_cold, where
* R_in C1 is 0.66 of its typical value. R2 and C_ff scale with it.
* The capacitors sit 2 to 4 % below their ideal values because the finite GBW of
* the amplifiers lowers each coefficient by that much at tt.
xc1p vgp v1n cap_cmim w=30.71u l=30.71u m=1
xc1n vgn v1p cap_cmim w=30.71u l=30.71u m=1

* R_res 125 kohm from the opposite output, g = 0.02
xresp vgp v2n vss rppd w=1u l=486u m=1 b=0
xresn vgn v2p vss rppd w=1u l=486u m=1 b=0

* R2 11.5 kohm with C2 sets kd = 0.80
xr2p v1p g2p vss rsil w=1u l=1680.5u m=1 b=0
xr2n v1n g2n vss rsil w=1u l=1680.5u m=1 b=0

* C2 0.73 pF, common to kd, ks and k0
xc2p g2p v2n cap_cmim w=22.03u l=22.03u m=1
xc2n g2n v2p cap_cmim w=22.03u l=22.03u m=1

* C_ff 0.71 pF, C_ff/C2 = 0.97 sets ks = 1.29
xcffp g2p v1p cap_cmim w=21.72u l=21.72u m=1
xcffn g2n v1n cap_cmim w=21.72u l=21.72u m=1

* C_eld 13.9 fF per unit line, C_eld/C2 = 1/52.5 sets k0 = 0.44 at 1.2 V
xce0p g2n d0 cap_cmim w=3.02u l=3.02u m=1
xce0n g2p db0 cap_cmim w=3.02u l=3.02u m=1
xce1p g2n d1 cap_cmim w=3.02u l=3.02u m=1
xce1n g2p db1 cap_cmim w=3.02u l=3.02u m=1
xce2p g2n d2 cap_cmim w=3.02u l=3.02u m=1
xce2n g2p db2 cap_cmim w=3.02u l=3.02u m=1
xce3p g2n d3 cap_cmim w=3.02u l=3.02u m=1
xce3n g2p db3 cap_cmim w=3.02u l=3.02u m=1

.ends

.subckt loop_filter vinp vinn vgp vgn d0 db0 d1 db1 d2 db2 d3 db3 v2p v2n vcm1 vcmr ib1 ib2 pd vdd vss

* integrators
xota1 vgp vgn v1p v1n vcm1 ib1 pd vdd vss ota
xota2 g2p g2n v2p v2n vcmr ib2 pd vdd vss ota
xnetwork vinp vinn vgp vgn v1p v1n g2p g2n v2p v2n d0 db0 d1 db1 d2 db2 d3 db3 vss filter_network

* estimated wire loads on V1
cwv1p v1p vss 20f
cwv1n v1n vss 20f

.ends
