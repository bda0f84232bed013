* two cells, the comparator second
.subckt other a b VSSA
XMx a b VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends other
.subckt sar_comparator inp inn clk trim3 trim2 trim1 trim0 out out_b ib VDDA VSSA
* input pair
XMinp pre_a inp tail VDDA sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMinn pre_b inn tail VDDA sg13_lv_pmos w=8u l=0.4u ng=1
+ as=2.72p ad=2.72p ps=16.68u pd=16.68u
XRloada pre_a VSSA VSSA rppd w=0.5u l=135u
XMreset la clk_b VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends sar_comparator
