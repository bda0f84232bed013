.subckt sar_adc inp inn VREFP VREFN VCMX trk trk_b ptop hold hold_b integ integ_b cmp_clk b4 b3 b2 b1 b0 b4_b b3_b b2_b b1_b b0_b trim3 trim2 trim1 trim0 cmp_out ib_cmp VDDA VSSA

* input switches
Xboot_p inp sample_p gate_p trk trk_b VDDA VSSA bootstrap_switch
Xboot_n inn sample_n gate_n trk trk_b VDDA VSSA bootstrap_switch

* the arrays' rails equalise during integ
Xdac inp inn gate_p gate_n top_p top_n b4 b3 b2 b1 b0 b4_b b3_b b2_b b1_b b0_b VREFP VREFN hold hold_b integ integ_b ptop VCMX VDDA VSSA sar_cdac

* top_n on the positive input, so cmp_out is high when the input lies above the trial level
Xcmp top_n top_p cmp_clk trim3 trim2 trim1 trim0 cmp_out cmp_out_b ib_cmp VDDA VSSA sar_comparator

* wire loads
Cwire_gate_p gate_p VSSA 8f
Cwire_gate_n gate_n VSSA 8f
Cwire_top_p top_p VSSA 5f
Cwire_top_n top_n VSSA 5f
Cwire_sample_p sample_p VSSA 2f
Cwire_sample_n sample_n VSSA 2f
Cwire_out_b cmp_out_b VSSA 2f

.ends sar_adc
