.subckt bias IBIAS VDDA VSSA vbp vbpc vbnc vbn ib_cmp ib_q

* input mirror, cascoded so every copy sees the same drain voltage
* unit cascode at 5 ua
XM1 IBIAS IBIAS mirror VSSA sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* unit source, 0.5 ua/um at l = 2u
XM2 mirror mirror VSSA VSSA sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* vbp: gate of every pmos current source, 0.5 ua/um at l = 1u
* unit copy of the input, 5 ua
XM3 vbp_cascode mirror VSSA VSSA sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM4 vbp IBIAS vbp_cascode VSSA sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* pmos unit, 5 ua
XM5 vbp vbp VDDA VDDA sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* vbn: gate of the fixed nmos sinks, 0.5 ua/um at l = 2u, and the cmfb reference
* pmos unit, 5 ua
XM6 vbn_source vbp VDDA VDDA sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* cascoded like the amplifier sources, so vbn carries their current
XM7 vbn vbpc vbn_source VDDA sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* nmos unit, 5 ua
XM8 vbn vbn VSSA VSSA sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* vbnc: ota2 nmos cascode gate, about 0.2 V above its sinks' saturation
* half pmos unit, 2.5 ua
XM9 vbnc vbp VDDA VDDA sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* narrow and long to raise vgs
XM10 vbnc vbnc VSSA VSSA sg13_lv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* vbpc: pmos cascode gate, leaves about 0.2 V across the pmos sources
* half unit copy of the input, 2.5 ua
XM11 vbpc_cascode mirror VSSA VSSA sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM12 vbpc IBIAS vbpc_cascode VSSA sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* narrow and long to raise vsg
XM13 vbpc vbpc VDDA VDDA sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* comparator and quantiser sinks
* unit copies of the input, 5 ua each
XM14 comparator_cascode mirror VSSA VSSA sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM15 ib_cmp IBIAS comparator_cascode VSSA sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM16 quantizer_cascode mirror VSSA VSSA sg13_lv_nmos w=10u l=2u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM17 ib_q IBIAS quantizer_cascode VSSA sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
.ends bias
