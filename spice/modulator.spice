.subckt modulator inp inn VREFP VREFN VCM VCMX t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t0_b t1_b t2_b t3_b t4_b t5_b t6_b t7_b t8_b t9_b t10_b t11_b t12_b t13_b t14_b t15_b t16_b t17_b t18_b t19_b t20_b t21_b t22_b t23_b t24_b t25_b t26_b t27_b t28_b t29_b t30_b t31_b
+ ptop trk trk_b integ integ_b hold hold_b eq eq_b rails_b q_clk rst rst_b vbp vbpc vbnc vbn ib_q qout qout_b VDDA VSSA

* negative array unit i takes the complement of positive bit 31 - i
Xint1 inp inn y1p y1n VREFP VREFN VCM VCMX t0_b t1_b t2_b t3_b t4_b t5_b t6_b t7_b t8_b t9_b t10_b t11_b t12_b t13_b t14_b t15_b t16_b t17_b t18_b t19_b t20_b t21_b t22_b t23_b t24_b t25_b t26_b t27_b t28_b t29_b t30_b t31_b
+ t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0
+ ptop trk trk_b integ integ_b hold hold_b eq eq_b rails_b rst rst_b vbp vbpc vbnc vbn VDDA VSSA integrator1

Xint2 y1p y1n y2p y2n VCM VCMX vbp vbpc vbnc vbn hold hold_b integ integ_b rst rst_b VDDA VSSA integrator2

Xquant y1p y1n y2p y2n q_clk integ integ_b qout qout_b ib_q VCM VDDA VSSA quantizer

* wire loads
Cwire_y2p y2p VSSA 10f
Cwire_y2n y2n VSSA 10f

.ends modulator
