* two-integrator feed-forward loop filter

.subckt loop_filter vinp vinn vgp vgn d0 db0 d1 db1 d2 db2 d3 db3 v2p v2n vcm1 vcmr ib1 ib2 pd vdd vss

* first integrator
xota1 vgp vgn v1p v1n vcm1 ib1 pd vdd vss ota
* R_in 7.35 kohm, 2 % under 7.5 kohm so that the resonator leaves a DC gain of 1
xrinp vinp vgp vss rsil w=1u l=1069.8u m=1 b=0
xrinn vinn vgn vss rsil w=1u l=1069.8u m=1 b=0
* C1 1.06 pF, 200 fC per T is one unit of x1 (0.18 V per side)
* The capacitors sit 2 to 4 % below their ideal values because the finite GBW of the
* amplifiers lowers each coefficient by that much at tt.
xc1p vgp v1n cap_cmim w=26.58u l=26.58u m=1
xc1n vgn v1p cap_cmim w=26.58u l=26.58u m=1
* R_res 125 kohm from the opposite output, g = 0.02
xresp vgp v2n vss rppd w=1u l=486u m=1 b=0
xresn vgn v2p vss rppd w=1u l=486u m=1 b=0

* second integrator and summing node
xota2 g2p g2n v2p v2n vcmr ib2 pd vdd vss ota
* R2 15 kohm with C2 sets kd = 0.80
xr2p v1p g2p vss rsil w=1u l=2184.6u m=1 b=0
xr2n v1n g2n vss rsil w=1u l=2184.6u m=1 b=0
* C2 0.73 pF, common to kd, ks and k0
xc2p g2p v2n cap_cmim w=22.03u l=22.03u m=1
xc2n g2n v2p cap_cmim w=22.03u l=22.03u m=1
* C_ff 0.55 pF, C_ff/C2 = 0.748 sets ks = 1.29
xcffp g2p v1p cap_cmim w=19.04u l=19.04u m=1
xcffn g2n v1n cap_cmim w=19.04u l=19.04u m=1

* C_eld 9.5 fF per code line, C_eld/C2 = 1/77 sets k0 = 0.30 at 1.2 V
xce0p g2n d0 cap_cmim w=2.47u l=2.47u m=1
xce0n g2p db0 cap_cmim w=2.47u l=2.47u m=1
xce1p g2n d1 cap_cmim w=2.47u l=2.47u m=1
xce1n g2p db1 cap_cmim w=2.47u l=2.47u m=1
xce2p g2n d2 cap_cmim w=2.47u l=2.47u m=1
xce2n g2p db2 cap_cmim w=2.47u l=2.47u m=1
xce3p g2n d3 cap_cmim w=2.47u l=2.47u m=1
xce3n g2p db3 cap_cmim w=2.47u l=2.47u m=1

.ends
