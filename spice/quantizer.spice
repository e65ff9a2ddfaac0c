* five-level quantizer

.subckt quantizer v2p v2n iin vcmr cka ckb lea leb pd sel0 sel1 sel2 sel3 d0 db0 d1 db1 d2 db2 d3 db3 vsw vss

* reference ladder
xladder iin tap0 tap1 tap2 tap3 vcmr vss ladder

* channels on alternate clock edges
xa v2p v2n tap0 tap1 tap2 tap3 sel0 sel1 sel2 sel3 cka lea pd a0p a0n a1p a1n a2p a2n a3p a3n vsw vss channel
xb v2p v2n tap0 tap1 tap2 tap3 sel0 sel1 sel2 sel3 ckb leb pd b0p b0n b1p b1n b2p b2n b3p b3n vsw vss channel

* comparator i of either channel sets bit i
xl0 a0p a0n b0p b0n d0 db0 vsw vss sr_latch
xl1 a1p a1n b1p b1n d1 db1 vsw vss sr_latch
xl2 a2p a2n b2p b2n d2 db2 vsw vss sr_latch
xl3 a3p a3n b3p b3n d3 db3 vsw vss sr_latch


.ends
