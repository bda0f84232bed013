.subckt ota2 inp inn outp outn VCM vbp vbpc vbnc vbn integ integ_b hold hold_b VDDA VSSA

* input pair and tail
* 5 ua each in weak inversion
XM1 fold_n inp tail tail sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XM2 fold_p inn tail tail sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
* two pmos units, 10 ua
XM3 tail vbp VDDA VDDA sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* pmos sources and cascodes
* one pmos unit, 5 ua each
XM4 source_p vbp VDDA VDDA sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM5 source_n vbp VDDA VDDA sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* wide for a small vsd at the output's top end
XM6 outp vbpc source_p VDDA sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM7 outn vbpc source_n VDDA sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* nmos cascodes
* 0.5 ua/um at l = 1u, matching the vbnc diode's scale
XM8 outp vbnc fold_p VSSA sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM9 outn vbnc fold_n VSSA sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u

* current sinks, 10 ua a side
* fixed share, 6 ua at vbn
XM10 fold_p vbn VSSA VSSA sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM11 fold_n vbn VSSA VSSA sg13_lv_nmos w=12u l=2u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* cmfb share, 4 ua
XM12 fold_p cmfb VSSA VSSA sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM13 fold_n cmfb VSSA VSSA sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* integrating capacitors
* 1 pF for a2 = 0.25 with the 0.25 pF sampling capacitors
XC1 inn outp cap_cmim w=25.77u l=25.77u
XC2 inp outn cap_cmim w=25.77u l=25.77u

* switched-capacitor cmfb, refreshed in hold and precharged in integ
* 100 fF sense capacitors
XC3 cmfb outp cap_cmim w=8.11u l=8.11u
XC4 cmfb outn cap_cmim w=8.11u l=8.11u
* refresh capacitors equal to the sense capacitors against gate leakage on cmfb
XC5 refresh_control_p refresh_output_p cap_cmim w=8.11u l=8.11u
XC6 refresh_control_n refresh_output_n cap_cmim w=8.11u l=8.11u
* transmission gates near vcm, sized for the slow corner
XM14 refresh_output_p hold outp VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM15 refresh_output_p hold_b outp VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM16 refresh_output_n hold outn VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM17 refresh_output_n hold_b outn VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM18 refresh_output_p integ VCM VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM19 refresh_output_p integ_b VCM VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM20 refresh_output_n integ VCM VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM21 refresh_output_n integ_b VCM VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* nmos alone, the control side sits near 0.3 V
XM22 refresh_control_p hold cmfb VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM23 refresh_control_n hold cmfb VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM24 refresh_control_p integ cmfb_ref VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM25 refresh_control_n integ cmfb_ref VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* refresh reference, a replica of the vbn branch at half its current, as in ota1
XM26 ref_source vbp VDDA VDDA sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM27 cmfb_ref vbpc ref_source VDDA sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM28 cmfb_ref cmfb_ref VSSA VSSA sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends ota2
