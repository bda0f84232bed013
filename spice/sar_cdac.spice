.subckt sar_cdac inp inn gate_p gate_n top_p top_n b4 b3 b2 b1 b0 b4_b b3_b b2_b b1_b b0_b VREFP VREFN hold hold_b eq eq_b ptop VCMX VDDA VSSA

* positive side
* units
* 10 fF keeps kT/C near 0.16 mV and unit mismatch near 0.4 %, both far below the 0.1 LSB share
XCp4_0 top_p botp4 cap_cmim w=2.6u l=2.6u
XCp4_1 top_p botp4 cap_cmim w=2.6u l=2.6u
XCp4_2 top_p botp4 cap_cmim w=2.6u l=2.6u
XCp4_3 top_p botp4 cap_cmim w=2.6u l=2.6u
XCp4_4 top_p botp4 cap_cmim w=2.6u l=2.6u
XCp4_5 top_p botp4 cap_cmim w=2.6u l=2.6u
XCp4_6 top_p botp4 cap_cmim w=2.6u l=2.6u
XCp4_7 top_p botp4 cap_cmim w=2.6u l=2.6u
XCp4_8 top_p botp4 cap_cmim w=2.6u l=2.6u
XCp4_9 top_p botp4 cap_cmim w=2.6u l=2.6u
XCp4_10 top_p botp4 cap_cmim w=2.6u l=2.6u
XCp4_11 top_p botp4 cap_cmim w=2.6u l=2.6u
XCp4_12 top_p botp4 cap_cmim w=2.6u l=2.6u
XCp4_13 top_p botp4 cap_cmim w=2.6u l=2.6u
XCp4_14 top_p botp4 cap_cmim w=2.6u l=2.6u
XCp4_15 top_p botp4 cap_cmim w=2.6u l=2.6u
XCp3_0 top_p botp3 cap_cmim w=2.6u l=2.6u
XCp3_1 top_p botp3 cap_cmim w=2.6u l=2.6u
XCp3_2 top_p botp3 cap_cmim w=2.6u l=2.6u
XCp3_3 top_p botp3 cap_cmim w=2.6u l=2.6u
XCp3_4 top_p botp3 cap_cmim w=2.6u l=2.6u
XCp3_5 top_p botp3 cap_cmim w=2.6u l=2.6u
XCp3_6 top_p botp3 cap_cmim w=2.6u l=2.6u
XCp3_7 top_p botp3 cap_cmim w=2.6u l=2.6u
XCp2_0 top_p botp2 cap_cmim w=2.6u l=2.6u
XCp2_1 top_p botp2 cap_cmim w=2.6u l=2.6u
XCp2_2 top_p botp2 cap_cmim w=2.6u l=2.6u
XCp2_3 top_p botp2 cap_cmim w=2.6u l=2.6u
XCp1_0 top_p botp1 cap_cmim w=2.6u l=2.6u
XCp1_1 top_p botp1 cap_cmim w=2.6u l=2.6u
XCp0_0 top_p botp0 cap_cmim w=2.6u l=2.6u
XCpdummy top_p botpd cap_cmim w=2.6u l=2.6u

* bottom-plate sampling switches
* 0.3 um a unit, merged by group; the time constant into 10 fF is well under 1 ns of the 31 ns track
XMsp4 inp gate_p botp4 VSSA sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMsp3 inp gate_p botp3 VSSA sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMsp2 inp gate_p botp2 VSSA sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMsp1 inp gate_p botp1 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMsp0 inp gate_p botp0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMspd inp gate_p botpd VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* steering inverters
* scaled with the group so every group settles in about 1 ns at the slow corner
XMnp4 botp4 steer_p4 rnp VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpp4 botp4 steer_p4 rpp VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnp3 botp3 steer_p3 rnp VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMpp3 botp3 steer_p3 rpp VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMnp2 botp2 steer_p2 rnp VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpp2 botp2 steer_p2 rpp VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMnp1 botp1 steer_p1 rnp VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpp1 botp1 steer_p1 rpp VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMnp0 botp0 steer_p0 rnp VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpp0 botp0 steer_p0 rpp VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* dummy held on VREFN
XMnpd botpd VDDA rnp VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMppd botpd VDDA rpp VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* rails
* references only while hold is high; the equaliser has 125 ns, so it stays small
XMrpp rpp hold_b VREFP VDDA sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMrnp rnp hold VREFN VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMeqnp rpp eq rnp VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMeqpp rpp eq_b rnp VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* top-plate reset
* wide, because the bottom plates' step at the start of track lifts the top plate by up to 0.9 V;
* 2.4 um settles it about 10 ns into track at slow, where 0.6 um left 12 mV at the sampling edge
* its channel charge at release is the same on both sides
XMtp top_p ptop VCMX VSSA sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* bottom plates, which float between the sampling and steering switches
* metal5 plate of each unit about 3.8 um square, 0.52 fF to substrate by the kit's extraction rules,
* and about 5 um of metal 2 a unit at 0.08 fF/um to join the group
Cplate_p4 botp4 VSSA 15f
Cplate_p3 botp3 VSSA 7.5f
Cplate_p2 botp2 VSSA 3.8f
Cplate_p1 botp1 VSSA 1.9f
Cplate_p0 botp0 VSSA 0.9f
Cplate_pd botpd VSSA 0.9f

* rails, which float between the reference switches and the equaliser
* about 40 um of metal 2 past the steering inverters at 0.08 fF/um
Cwire_rpp rpp VSSA 3f
Cwire_rnp rnp VSSA 3f

* negative side
* units
* 10 fF keeps kT/C near 0.16 mV and unit mismatch near 0.4 %, both far below the 0.1 LSB share
XCn4_0 top_n botn4 cap_cmim w=2.6u l=2.6u
XCn4_1 top_n botn4 cap_cmim w=2.6u l=2.6u
XCn4_2 top_n botn4 cap_cmim w=2.6u l=2.6u
XCn4_3 top_n botn4 cap_cmim w=2.6u l=2.6u
XCn4_4 top_n botn4 cap_cmim w=2.6u l=2.6u
XCn4_5 top_n botn4 cap_cmim w=2.6u l=2.6u
XCn4_6 top_n botn4 cap_cmim w=2.6u l=2.6u
XCn4_7 top_n botn4 cap_cmim w=2.6u l=2.6u
XCn4_8 top_n botn4 cap_cmim w=2.6u l=2.6u
XCn4_9 top_n botn4 cap_cmim w=2.6u l=2.6u
XCn4_10 top_n botn4 cap_cmim w=2.6u l=2.6u
XCn4_11 top_n botn4 cap_cmim w=2.6u l=2.6u
XCn4_12 top_n botn4 cap_cmim w=2.6u l=2.6u
XCn4_13 top_n botn4 cap_cmim w=2.6u l=2.6u
XCn4_14 top_n botn4 cap_cmim w=2.6u l=2.6u
XCn4_15 top_n botn4 cap_cmim w=2.6u l=2.6u
XCn3_0 top_n botn3 cap_cmim w=2.6u l=2.6u
XCn3_1 top_n botn3 cap_cmim w=2.6u l=2.6u
XCn3_2 top_n botn3 cap_cmim w=2.6u l=2.6u
XCn3_3 top_n botn3 cap_cmim w=2.6u l=2.6u
XCn3_4 top_n botn3 cap_cmim w=2.6u l=2.6u
XCn3_5 top_n botn3 cap_cmim w=2.6u l=2.6u
XCn3_6 top_n botn3 cap_cmim w=2.6u l=2.6u
XCn3_7 top_n botn3 cap_cmim w=2.6u l=2.6u
XCn2_0 top_n botn2 cap_cmim w=2.6u l=2.6u
XCn2_1 top_n botn2 cap_cmim w=2.6u l=2.6u
XCn2_2 top_n botn2 cap_cmim w=2.6u l=2.6u
XCn2_3 top_n botn2 cap_cmim w=2.6u l=2.6u
XCn1_0 top_n botn1 cap_cmim w=2.6u l=2.6u
XCn1_1 top_n botn1 cap_cmim w=2.6u l=2.6u
XCn0_0 top_n botn0 cap_cmim w=2.6u l=2.6u
XCndummy top_n botnd cap_cmim w=2.6u l=2.6u

* bottom-plate sampling switches
* 0.3 um a unit, merged by group; the time constant into 10 fF is well under 1 ns of the 31 ns track
XMsn4 inn gate_n botn4 VSSA sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.632p ad=1.632p ps=10.28u pd=10.28u
XMsn3 inn gate_n botn3 VSSA sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMsn2 inn gate_n botn2 VSSA sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMsn1 inn gate_n botn1 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMsn0 inn gate_n botn0 VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsnd inn gate_n botnd VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* steering inverters
* scaled with the group so every group settles in about 1 ns at the slow corner
XMnn4 botn4 steer_n4 rnn VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpn4 botn4 steer_n4 rpn VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMnn3 botn3 steer_n3 rnn VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMpn3 botn3 steer_n3 rpn VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMnn2 botn2 steer_n2 rnn VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpn2 botn2 steer_n2 rpn VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMnn1 botn1 steer_n1 rnn VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpn1 botn1 steer_n1 rpn VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMnn0 botn0 steer_n0 rnn VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpn0 botn0 steer_n0 rpn VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* dummy held on VREFP
XMnnd botnd VSSA rnn VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMpnd botnd VSSA rpn VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* rails
* references only while hold is high; the equaliser has 125 ns, so it stays small
XMrpn rpn hold_b VREFP VDDA sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMrnn rnn hold VREFN VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMeqnn rpn eq rnn VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMeqpn rpn eq_b rnn VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* top-plate reset
* wide, because the bottom plates' step at the start of track lifts the top plate by up to 0.9 V;
* 2.4 um settles it about 10 ns into track at slow, where 0.6 um left 12 mV at the sampling edge
* its channel charge at release is the same on both sides
XMtn top_n ptop VCMX VSSA sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* bottom plates, which float between the sampling and steering switches
* metal5 plate of each unit about 3.8 um square, 0.52 fF to substrate by the kit's extraction rules,
* and about 5 um of metal 2 a unit at 0.08 fF/um to join the group
Cplate_n4 botn4 VSSA 15f
Cplate_n3 botn3 VSSA 7.5f
Cplate_n2 botn2 VSSA 3.8f
Cplate_n1 botn1 VSSA 1.9f
Cplate_n0 botn0 VSSA 0.9f
Cplate_nd botnd VSSA 0.9f

* rails, which float between the reference switches and the equaliser
* about 40 um of metal 2 past the steering inverters at 0.08 fF/um
Cwire_rpn rpn VSSA 3f
Cwire_rnn rnn VSSA 3f

* trial gating
* the steering holds its track state until hold, so no trial bit can move a bottom plate
* while the input switches are on, whatever the controller's timing
XMgp4a steer_p4 b4 gp4 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgp4b gp4 hold VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgp4c steer_p4 b4 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgp4d steer_p4 hold VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgn4a steer_n4 b4_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgn4b steer_n4 hold_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgn4c steer_n4 b4_b gn4 VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgn4d gn4 hold_b VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgp3a steer_p3 b3 gp3 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgp3b gp3 hold VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgp3c steer_p3 b3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgp3d steer_p3 hold VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgn3a steer_n3 b3_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgn3b steer_n3 hold_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgn3c steer_n3 b3_b gn3 VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgn3d gn3 hold_b VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgp2a steer_p2 b2 gp2 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgp2b gp2 hold VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgp2c steer_p2 b2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgp2d steer_p2 hold VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgn2a steer_n2 b2_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgn2b steer_n2 hold_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgn2c steer_n2 b2_b gn2 VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgn2d gn2 hold_b VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgp1a steer_p1 b1 gp1 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgp1b gp1 hold VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgp1c steer_p1 b1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgp1d steer_p1 hold VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgn1a steer_n1 b1_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgn1b steer_n1 hold_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgn1c steer_n1 b1_b gn1 VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgn1d gn1 hold_b VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgp0a steer_p0 b0 gp0 VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgp0b gp0 hold VSSA VSSA sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgp0c steer_p0 b0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgp0d steer_p0 hold VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMgn0a steer_n0 b0_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgn0b steer_n0 hold_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMgn0c steer_n0 b0_b gn0 VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMgn0d gn0 hold_b VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u

.ends sar_cdac
