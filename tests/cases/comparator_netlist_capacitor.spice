.subckt sar_comparator inp inn clk trim3 trim2 trim1 trim0 out out_b ib VDDA VSSA
XMinp pre_a inp tail VDDA sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XCload pre_a VSSA cap_cmim w=5u l=5u
.ends sar_comparator
