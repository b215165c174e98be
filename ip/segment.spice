* yucquadspine segment: one quarter of the line

.subckt segment in out dth1 dth2 dth3 dth4 dth5 dth6 dth7 dth8 dth9 dth10 dth11 df0 df1 df2 df3 df4 df5 win rst_n vline vss

* coarse chain
Xpair1 in t1 vline vss delay_pair
Xpair2 t1 t2 vline vss delay_pair
Xpair3 t2 t3 vline vss delay_pair
Xpair4 t3 t4 vline vss delay_pair
Xpair5 t4 t5 vline vss delay_pair
Xpair6 t5 t6 vline vss delay_pair
Xpair7 t6 t7 vline vss delay_pair
Xpair8 t7 t8 vline vss delay_pair
Xpair9 t8 t9 vline vss delay_pair
Xpair10 t9 t10 vline vss delay_pair
Xpair11 t10 t11 vline vss delay_pair
* dummy pair: tap 11 sees the same load as the others
Xpair_dummy t11 dummy vline vss delay_pair

* tap select and fine loads
Xmux in t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 fine vline vss tap_mux
Xfine fine f0 f1 f2 f3 f4 f5 vline vss fine_load

* output and code register
Xout fine out vline vss out_stage
Xreg out win rst_n dth1 dth2 dth3 dth4 dth5 dth6 dth7 dth8 dth9 dth10 dth11 df0 df1 df2 df3 df4 df5 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 f0 f1 f2 f3 f4 f5 vline vss seg_register
.ends segment
