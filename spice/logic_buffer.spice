.subckt logic_buffer in out out_b VDD VSS
* first inverter, sized for 100 fF on out_b and the second gate
XM1 out_b in VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM2 out_b in VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* second inverter, 100 fF on out
XM3 out out_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM4 out out_b VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends
