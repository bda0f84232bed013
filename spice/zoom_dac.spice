.subckt zoom_dac in gate top s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 VREFP VREFN integ rails_b eq eq_b VDDA VSSA

* rail switches, a few hundred ohms against 2 pF at slow
XM1 rail_p rail_off VREFP VDDA sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XM2 rail_n rail_on VREFN VSSA sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* rail switch gates, one and two stages after rails_b, which falls before integ rises and rises only after it falls
XMrailonn rail_on rails_b VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMrailonp rail_on rails_b VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrailoffn rail_off rail_on VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrailoffp rail_off rail_on VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* rail equaliser, wide for mid-rail at slow
XM3 rail_p eq rail_n VSSA sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4 rail_p eq_b rail_n VDDA sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* rail switch gates, 50 um from the inverters to the switches at the array's end
Cwire_rail_on rail_on VSSA 5f
Cwire_rail_off rail_off VSSA 5f

* rails, which float between the rail switches and the equaliser
* about 260 um of metal 2 along the 32 units at 0.08 fF/um
Cwire_rail_p rail_p VSSA 20f
Cwire_rail_n rail_n VSSA 20f

* units of 62.5 fF with fringe, input switch for 0.01% tracking in 25 ns, steering pmos doubled for the equaliser
* each bottom plate, which floats between its input and steering switches, has its metal5 plate
* (about 7.6 um square, 1.25 fF to substrate by the kit's extraction rules) and its switch wiring
* unit 0
XC1 top bottom0 cap_cmim w=6.4u l=6.405u
XM5 bottom0 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 bottom0 s0 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7 bottom0 s0 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate0 bottom0 VSSA 1.5f

* unit 1
XC2 top bottom1 cap_cmim w=6.4u l=6.405u
XM8 bottom1 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 bottom1 s1 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 bottom1 s1 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate1 bottom1 VSSA 1.5f

* unit 2
XC3 top bottom2 cap_cmim w=6.4u l=6.405u
XM11 bottom2 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM12 bottom2 s2 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM13 bottom2 s2 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate2 bottom2 VSSA 1.5f

* unit 3
XC4 top bottom3 cap_cmim w=6.4u l=6.405u
XM14 bottom3 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM15 bottom3 s3 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM16 bottom3 s3 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate3 bottom3 VSSA 1.5f

* unit 4
XC5 top bottom4 cap_cmim w=6.4u l=6.405u
XM17 bottom4 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM18 bottom4 s4 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM19 bottom4 s4 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate4 bottom4 VSSA 1.5f

* unit 5
XC6 top bottom5 cap_cmim w=6.4u l=6.405u
XM20 bottom5 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM21 bottom5 s5 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM22 bottom5 s5 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate5 bottom5 VSSA 1.5f

* unit 6
XC7 top bottom6 cap_cmim w=6.4u l=6.405u
XM23 bottom6 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM24 bottom6 s6 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM25 bottom6 s6 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate6 bottom6 VSSA 1.5f

* unit 7
XC8 top bottom7 cap_cmim w=6.4u l=6.405u
XM26 bottom7 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM27 bottom7 s7 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM28 bottom7 s7 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate7 bottom7 VSSA 1.5f

* unit 8
XC9 top bottom8 cap_cmim w=6.4u l=6.405u
XM29 bottom8 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM30 bottom8 s8 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM31 bottom8 s8 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate8 bottom8 VSSA 1.5f

* unit 9
XC10 top bottom9 cap_cmim w=6.4u l=6.405u
XM32 bottom9 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM33 bottom9 s9 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM34 bottom9 s9 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate9 bottom9 VSSA 1.5f

* unit 10
XC11 top bottom10 cap_cmim w=6.4u l=6.405u
XM35 bottom10 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM36 bottom10 s10 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM37 bottom10 s10 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate10 bottom10 VSSA 1.5f

* unit 11
XC12 top bottom11 cap_cmim w=6.4u l=6.405u
XM38 bottom11 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM39 bottom11 s11 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM40 bottom11 s11 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate11 bottom11 VSSA 1.5f

* unit 12
XC13 top bottom12 cap_cmim w=6.4u l=6.405u
XM41 bottom12 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM42 bottom12 s12 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM43 bottom12 s12 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate12 bottom12 VSSA 1.5f

* unit 13
XC14 top bottom13 cap_cmim w=6.4u l=6.405u
XM44 bottom13 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM45 bottom13 s13 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM46 bottom13 s13 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate13 bottom13 VSSA 1.5f

* unit 14
XC15 top bottom14 cap_cmim w=6.4u l=6.405u
XM47 bottom14 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM48 bottom14 s14 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM49 bottom14 s14 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate14 bottom14 VSSA 1.5f

* unit 15
XC16 top bottom15 cap_cmim w=6.4u l=6.405u
XM50 bottom15 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM51 bottom15 s15 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM52 bottom15 s15 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate15 bottom15 VSSA 1.5f

* unit 16
XC17 top bottom16 cap_cmim w=6.4u l=6.405u
XM53 bottom16 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM54 bottom16 s16 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM55 bottom16 s16 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate16 bottom16 VSSA 1.5f

* unit 17
XC18 top bottom17 cap_cmim w=6.4u l=6.405u
XM56 bottom17 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM57 bottom17 s17 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM58 bottom17 s17 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate17 bottom17 VSSA 1.5f

* unit 18
XC19 top bottom18 cap_cmim w=6.4u l=6.405u
XM59 bottom18 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM60 bottom18 s18 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM61 bottom18 s18 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate18 bottom18 VSSA 1.5f

* unit 19
XC20 top bottom19 cap_cmim w=6.4u l=6.405u
XM62 bottom19 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM63 bottom19 s19 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM64 bottom19 s19 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate19 bottom19 VSSA 1.5f

* unit 20
XC21 top bottom20 cap_cmim w=6.4u l=6.405u
XM65 bottom20 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM66 bottom20 s20 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM67 bottom20 s20 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate20 bottom20 VSSA 1.5f

* unit 21
XC22 top bottom21 cap_cmim w=6.4u l=6.405u
XM68 bottom21 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM69 bottom21 s21 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM70 bottom21 s21 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate21 bottom21 VSSA 1.5f

* unit 22
XC23 top bottom22 cap_cmim w=6.4u l=6.405u
XM71 bottom22 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM72 bottom22 s22 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM73 bottom22 s22 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate22 bottom22 VSSA 1.5f

* unit 23
XC24 top bottom23 cap_cmim w=6.4u l=6.405u
XM74 bottom23 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM75 bottom23 s23 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM76 bottom23 s23 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate23 bottom23 VSSA 1.5f

* unit 24
XC25 top bottom24 cap_cmim w=6.4u l=6.405u
XM77 bottom24 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM78 bottom24 s24 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM79 bottom24 s24 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate24 bottom24 VSSA 1.5f

* unit 25
XC26 top bottom25 cap_cmim w=6.4u l=6.405u
XM80 bottom25 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM81 bottom25 s25 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM82 bottom25 s25 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate25 bottom25 VSSA 1.5f

* unit 26
XC27 top bottom26 cap_cmim w=6.4u l=6.405u
XM83 bottom26 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM84 bottom26 s26 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM85 bottom26 s26 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate26 bottom26 VSSA 1.5f

* unit 27
XC28 top bottom27 cap_cmim w=6.4u l=6.405u
XM86 bottom27 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM87 bottom27 s27 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM88 bottom27 s27 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate27 bottom27 VSSA 1.5f

* unit 28
XC29 top bottom28 cap_cmim w=6.4u l=6.405u
XM89 bottom28 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM90 bottom28 s28 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM91 bottom28 s28 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate28 bottom28 VSSA 1.5f

* unit 29
XC30 top bottom29 cap_cmim w=6.4u l=6.405u
XM92 bottom29 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM93 bottom29 s29 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM94 bottom29 s29 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate29 bottom29 VSSA 1.5f

* unit 30
XC31 top bottom30 cap_cmim w=6.4u l=6.405u
XM95 bottom30 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM96 bottom30 s30 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM97 bottom30 s30 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate30 bottom30 VSSA 1.5f

* unit 31
XC32 top bottom31 cap_cmim w=6.4u l=6.405u
XM98 bottom31 gate in VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM99 bottom31 s31 rail_p VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM100 bottom31 s31 rail_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
Cplate31 bottom31 VSSA 1.5f
.ends
