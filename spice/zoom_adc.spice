.subckt zoom_adc VDDA VSSA VDDD VSSD INP INN VREFP VREFN VCM VCMX IBIAS CLK16 CLK2 RST_N M1 M0
+ TRIM3 TRIM2 TRIM1 TRIM0 LEVEL5 LEVEL4 LEVEL3 LEVEL2 LEVEL1 LEVEL0 BIT K4 K3 K2 K1 K0 VALID OVR

Xbias IBIAS VDDA VSSA vbp vbpc vbnc vbn ib_cmp ib_q bias

Xphases track_req integ_req ptop trk trk_b hold hold_b integ integ_b eq eq_b rails_b VDDA VSSA clock_phases

Xsar INP INN VREFP VREFN VCMX trk trk_b ptop hold hold_b integ integ_b cmp_clk b4 b3 b2 b1 b0
+ b4_b b3_b b2_b b1_b b0_b TRIM3 TRIM2 TRIM1 TRIM0 cmp_out ib_cmp VDDA VSSA sar_adc

Xmod INP INN VREFP VREFN VCM VCMX t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t0_b t1_b t2_b t3_b t4_b t5_b t6_b t7_b t8_b t9_b t10_b t11_b t12_b t13_b t14_b t15_b t16_b t17_b t18_b t19_b t20_b t21_b t22_b t23_b t24_b t25_b t26_b t27_b t28_b t29_b t30_b t31_b
+ ptop trk trk_b integ integ_b hold hold_b eq eq_b rails_b q_clk rst rst_b vbp vbpc vbnc vbn ib_q qout qout_b
+ VDDA VSSA modulator

* controller, with the zoom_logic model of the testbench
Ato_logic [CLK16 CLK2 RST_N M1 M0 cmp_out qout] [d_clk16 d_clk2 d_rst_n d_m1 d_m0 d_cmp d_q] to_logic
Acontroller [d_clk16 d_clk2 d_rst_n d_m1 d_m0 d_cmp d_q]
+ [d_track d_integ d_cmp_clk d_q_clk d_int_rst d_b4 d_b3 d_b2 d_b1 d_b0 d_l5 d_l4 d_l3 d_l2 d_l1 d_l0 d_bit d_k4 d_k3 d_k2 d_k1 d_k0 d_valid d_ovr d_t31 d_t30 d_t29 d_t28 d_t27 d_t26 d_t25 d_t24 d_t23 d_t22 d_t21 d_t20 d_t19 d_t18 d_t17 d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] zoom_logic
Afrom_logic [d_track d_integ d_cmp_clk d_q_clk d_int_rst d_b4 d_b3 d_b2 d_b1 d_b0 d_l5 d_l4 d_l3 d_l2 d_l1 d_l0 d_bit d_k4 d_k3 d_k2 d_k1 d_k0 d_valid d_ovr d_t31 d_t30 d_t29 d_t28 d_t27 d_t26 d_t25 d_t24 d_t23 d_t22 d_t21 d_t20 d_t19 d_t18 d_t17 d_t16 d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0]
+ [a_track a_integ a_cmp_clk a_q_clk a_int_rst a_b4 a_b3 a_b2 a_b1 a_b0 a_l5 a_l4 a_l3 a_l2 a_l1 a_l0 a_bit a_k4 a_k3 a_k2 a_k1 a_k0 a_valid a_ovr a_t31 a_t30 a_t29 a_t28 a_t27 a_t26 a_t25 a_t24 a_t23 a_t22 a_t21 a_t20 a_t19 a_t18 a_t17 a_t16 a_t15 a_t14 a_t13 a_t12 a_t11 a_t10 a_t9 a_t8 a_t7 a_t6 a_t5 a_t4 a_t3 a_t2 a_t1 a_t0] from_logic
* one threshold, because a crossing between two levels reaches the controller as x, and 0 to x
* to 1 is two clock edges in Verilog
.model to_logic adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=100p fall_delay=100p
.model from_logic dac_bridge out_low=0 out_high={vddd} t_rise=200p t_fall=200p input_load=1f

* output buffers of the controller, on the logic supply
Xbuf_track a_track track_req track_req_b VDDD VSSD logic_buffer
Xbuf_integ a_integ integ_req integ_req_b VDDD VSSD logic_buffer
Xbuf_cmp_clk a_cmp_clk cmp_clk cmp_clk_b VDDD VSSD logic_buffer
Xbuf_q_clk a_q_clk q_clk q_clk_b VDDD VSSD logic_buffer
Xbuf_int_rst a_int_rst rst rst_b VDDD VSSD logic_buffer
Xbuf_b4 a_b4 b4 b4_b VDDD VSSD logic_buffer
Xbuf_b3 a_b3 b3 b3_b VDDD VSSD logic_buffer
Xbuf_b2 a_b2 b2 b2_b VDDD VSSD logic_buffer
Xbuf_b1 a_b1 b1 b1_b VDDD VSSD logic_buffer
Xbuf_b0 a_b0 b0 b0_b VDDD VSSD logic_buffer
Xbuf_l5 a_l5 LEVEL5 l5_b VDDD VSSD logic_buffer
Xbuf_l4 a_l4 LEVEL4 l4_b VDDD VSSD logic_buffer
Xbuf_l3 a_l3 LEVEL3 l3_b VDDD VSSD logic_buffer
Xbuf_l2 a_l2 LEVEL2 l2_b VDDD VSSD logic_buffer
Xbuf_l1 a_l1 LEVEL1 l1_b VDDD VSSD logic_buffer
Xbuf_l0 a_l0 LEVEL0 l0_b VDDD VSSD logic_buffer
Xbuf_bit a_bit BIT bit_b VDDD VSSD logic_buffer
Xbuf_k4 a_k4 K4 k4_b VDDD VSSD logic_buffer
Xbuf_k3 a_k3 K3 k3_b VDDD VSSD logic_buffer
Xbuf_k2 a_k2 K2 k2_b VDDD VSSD logic_buffer
Xbuf_k1 a_k1 K1 k1_b VDDD VSSD logic_buffer
Xbuf_k0 a_k0 K0 k0_b VDDD VSSD logic_buffer
Xbuf_valid a_valid VALID valid_b VDDD VSSD logic_buffer
Xbuf_ovr a_ovr OVR ovr_b VDDD VSSD logic_buffer
Xbuf_t0 a_t0 t0 t0_b VDDD VSSD logic_buffer
Xbuf_t1 a_t1 t1 t1_b VDDD VSSD logic_buffer
Xbuf_t2 a_t2 t2 t2_b VDDD VSSD logic_buffer
Xbuf_t3 a_t3 t3 t3_b VDDD VSSD logic_buffer
Xbuf_t4 a_t4 t4 t4_b VDDD VSSD logic_buffer
Xbuf_t5 a_t5 t5 t5_b VDDD VSSD logic_buffer
Xbuf_t6 a_t6 t6 t6_b VDDD VSSD logic_buffer
Xbuf_t7 a_t7 t7 t7_b VDDD VSSD logic_buffer
Xbuf_t8 a_t8 t8 t8_b VDDD VSSD logic_buffer
Xbuf_t9 a_t9 t9 t9_b VDDD VSSD logic_buffer
Xbuf_t10 a_t10 t10 t10_b VDDD VSSD logic_buffer
Xbuf_t11 a_t11 t11 t11_b VDDD VSSD logic_buffer
Xbuf_t12 a_t12 t12 t12_b VDDD VSSD logic_buffer
Xbuf_t13 a_t13 t13 t13_b VDDD VSSD logic_buffer
Xbuf_t14 a_t14 t14 t14_b VDDD VSSD logic_buffer
Xbuf_t15 a_t15 t15 t15_b VDDD VSSD logic_buffer
Xbuf_t16 a_t16 t16 t16_b VDDD VSSD logic_buffer
Xbuf_t17 a_t17 t17 t17_b VDDD VSSD logic_buffer
Xbuf_t18 a_t18 t18 t18_b VDDD VSSD logic_buffer
Xbuf_t19 a_t19 t19 t19_b VDDD VSSD logic_buffer
Xbuf_t20 a_t20 t20 t20_b VDDD VSSD logic_buffer
Xbuf_t21 a_t21 t21 t21_b VDDD VSSD logic_buffer
Xbuf_t22 a_t22 t22 t22_b VDDD VSSD logic_buffer
Xbuf_t23 a_t23 t23 t23_b VDDD VSSD logic_buffer
Xbuf_t24 a_t24 t24 t24_b VDDD VSSD logic_buffer
Xbuf_t25 a_t25 t25 t25_b VDDD VSSD logic_buffer
Xbuf_t26 a_t26 t26 t26_b VDDD VSSD logic_buffer
Xbuf_t27 a_t27 t27 t27_b VDDD VSSD logic_buffer
Xbuf_t28 a_t28 t28 t28_b VDDD VSSD logic_buffer
Xbuf_t29 a_t29 t29 t29_b VDDD VSSD logic_buffer
Xbuf_t30 a_t30 t30 t30_b VDDD VSSD logic_buffer
Xbuf_t31 a_t31 t31 t31_b VDDD VSSD logic_buffer

* wire loads
* the inputs run to both arrays' switches
Cwire_inp INP VSSA 50f
Cwire_inn INN VSSA 50f
Cwire_cmp_out cmp_out VSSA 5f
Cwire_qout qout VSSA 5f
Cwire_cmp_clk cmp_clk VSSD 10f
Cwire_q_clk q_clk VSSD 10f
Cwire_rst rst VSSD 20f
Cwire_rst_b rst_b VSSD 20f

.ends zoom_adc
