.subckt quantizer y1p y1n y2p y2n clk integ integ_b out out_b ib VCM VDDA VSSA

* bias mirror, long channels for steady tails
XM1 ib ib VDDA VDDA sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM2 tail ib VDDA VDDA sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* half width for the second stage's 2.5 uA
XM3 tail2 ib VDDA VDDA sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* summing capacitors, one 62.5 fF unit on y1 and two on y2 a side
XC1 top_p bottom_y1p cap_cmim w=6.4u l=6.405u
XC2 top_p bottom_y2p cap_cmim w=6.4u l=6.405u
XC3 top_p bottom_y2p cap_cmim w=6.4u l=6.405u
XC4 top_n bottom_y1n cap_cmim w=6.4u l=6.405u
XC5 top_n bottom_y2n cap_cmim w=6.4u l=6.405u
XC6 top_n bottom_y2n cap_cmim w=6.4u l=6.405u

* bottom-plate gates, sized for mid-rail at slow
XM4 bottom_y1p integ VCM VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM5 bottom_y1p integ_b VCM VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 bottom_y1p integ_b y1p VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM7 bottom_y1p integ y1p VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8 bottom_y2p integ VCM VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 bottom_y2p integ_b VCM VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM10 bottom_y2p integ_b y2p VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM11 bottom_y2p integ y2p VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM12 bottom_y1n integ VCM VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM13 bottom_y1n integ_b VCM VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM14 bottom_y1n integ_b y1n VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM15 bottom_y1n integ y1n VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM16 bottom_y2n integ VCM VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM17 bottom_y2n integ_b VCM VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM18 bottom_y2n integ_b y2n VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM19 bottom_y2n integ y2n VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* offset storage
* in INTEG each input device is diode-connected, so the top plates keep the first stage's offset
* with the tops near 0.25 V these switches open early in the integ edge, before the bottom-plate gates conduct
XM20 top_p integ amp_n VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM21 top_n integ amp_p VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* first stage, gain about 5
* twice the old width raises gm/Id to about 21, and a wider pair would add to the summing network's attenuation
XM22 amp_n top_p tail VDDA sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM23 amp_p top_n tail VDDA sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* the stored top level is this drop, 0.33 V at slow, which leaves 0.24 V across the tail source
XR2 amp_n VSSA VSSA rhigh w=1u l=65.3u
XR3 amp_p VSSA VSSA rhigh w=1u l=65.3u

* second stage, gain about 6
* its offset and the latch's are not stored, so the pair is long and the loads wide for matching
XM49 amp2_n amp_p tail2 VDDA sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM50 amp2_p amp_n tail2 VDDA sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* these drops keep the latch inputs near 0.3 V at tt, as before
XR4 amp2_n VSSA VSSA rhigh w=1u l=153.6u
XR5 amp2_p VSSA VSSA rhigh w=1u l=153.6u

* clock inverter
XM24 clk_b clk VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM25 clk_b clk VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch, small devices behind a gain of about 30, reset low while clk is low
XM26 latch_tail clk_b VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM27 latch_x amp2_n latch_tail VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM28 latch_y amp2_p latch_tail VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM29 decide_p decide_n latch_x VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM30 decide_n decide_p latch_y VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM31 decide_p decide_n VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM32 decide_n decide_p VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM33 latch_x clk_b VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM34 latch_y clk_b VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM35 decide_p clk_b VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM36 decide_n clk_b VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* set-reset latch, minimum devices
XM37 hold_p_stack decide_n VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM38 hold_p hold_n hold_p_stack VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM39 hold_p decide_n VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM40 hold_p hold_n VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM41 hold_n_stack decide_p VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM42 hold_n hold_p hold_n_stack VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM43 hold_n decide_p VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM44 hold_n hold_p VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output buffers for the bridge
XM45 out hold_n VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM46 out hold_n VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM47 out_b hold_p VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM48 out_b hold_p VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends
