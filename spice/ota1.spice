.subckt ota1 inp inn outp outn VCM vbp vbpc vbnc vbn integ integ_b hold hold_b VDDA VSSA

* input pair and tail
* large pmos pair for flicker noise, 12.5 ua each in weak inversion
XM1 fold_n inp tail tail sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
XM2 fold_p inn tail tail sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
* five pmos units, 25 ua
XM3 tail vbp VDDA VDDA sg13_lv_pmos w=50u l=1u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u

* pmos sources and cascodes
* two pmos units, 10 ua each
XM4 source_p vbp VDDA VDDA sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM5 source_n vbp VDDA VDDA sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* wide for a small vsd at the output's top end
XM6 outp vbpc source_p VDDA sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM7 outn vbpc source_n VDDA sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* nmos cascodes with gain boost, so vbnc is left unconnected here
* short for a high folding pole, and wide so that a low output still carries the
* cascode current with the booster short of its top
XM8 outp boost_p fold_p VSSA sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM9 outn boost_n fold_n VSSA sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* booster, its vgs at 2.5 ua sets the folding nodes
* twice the first width puts them near 0.29 V at the slow corner, so one side keeps
* its gain 150 mV below vcm with the common-mode kick of integ on top; wider still
* drops them to 0.1 V at the fast corner, where the sinks leave saturation
XM10 boost_p fold_p VSSA VSSA sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM11 boost_n fold_n VSSA VSSA sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* half pmos units, 2.5 ua
XM12 boost_p vbp VDDA VDDA sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM13 boost_n vbp VDDA VDDA sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* current sinks, 22.5 ua a side
* fixed share, 18 ua at vbn
XM14 fold_p vbn VSSA VSSA sg13_lv_nmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
XM15 fold_n vbn VSSA VSSA sg13_lv_nmos w=36u l=2u ng=6 as=8.64p ad=6.84p ps=50.88u pd=38.28u
* cmfb share, 4.5 ua, small gate area against gate leakage on cmfb
XM16 fold_p cmfb VSSA VSSA sg13_lv_nmos w=9u l=2u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u
XM17 fold_n cmfb VSSA VSSA sg13_lv_nmos w=9u l=2u ng=2 as=3.06p ad=1.71p ps=19.36u pd=9.76u

* integrating capacitors
* 4 pF for a1 = 0.5 with the 2 pF arrays
XC1 inn outp cap_cmim w=51.59u l=51.59u
XC2 inp outn cap_cmim w=51.59u l=51.59u

* switched-capacitor cmfb, refreshed in hold and precharged in integ
* 200 fF sense capacitors
XC3 cmfb outp cap_cmim w=11.49u l=11.49u
XC4 cmfb outn cap_cmim w=11.49u l=11.49u
* refresh capacitors equal to the sense capacitors, so the gate leakage on
* cmfb moves the output common mode by only a few mV
XC5 refresh_control_p refresh_output_p cap_cmim w=11.49u l=11.49u
XC6 refresh_control_n refresh_output_n cap_cmim w=11.49u l=11.49u
* transmission gates near vcm, sized for the slow corner
XM18 refresh_output_p hold outp VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM19 refresh_output_p hold_b outp VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM20 refresh_output_n hold outn VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM21 refresh_output_n hold_b outn VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM22 refresh_output_p integ VCM VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM23 refresh_output_p integ_b VCM VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM24 refresh_output_n integ VCM VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM25 refresh_output_n integ_b VCM VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* nmos alone, the control side sits near 0.3 V
XM26 refresh_control_p hold cmfb VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM27 refresh_control_n hold cmfb VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM28 refresh_control_p integ cmfb_ref VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM29 refresh_control_n integ cmfb_ref VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* refresh reference, a replica of the vbn branch at half its current
* the precharge moves this node by the refresh capacitors' charge and not the shared vbn line, whose
* 15 ns recovery moved the sinks and so the output common mode in track
XM30 ref_source vbp VDDA VDDA sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM31 cmfb_ref vbpc ref_source VDDA sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 0.5 ua/um at l = 2u, the vbn diode's density
XM32 cmfb_ref cmfb_ref VSSA VSSA sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends ota1
