.subckt clock_phases track_req integ_req ptop trk trk_b hold hold_b integ integ_b eq eq_b rails_b VDDA VSSA

* trk delay, 3 ns of hold margin at slow
* the gaps come from long-channel inverters on small mim loads, which draw almost no current
XM1 trk_delay1 trk VSSA VSSA sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2 trk_delay1 trk VDDA VDDA sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC1 trk_delay1 VSSA cap_cmim w=3.5u l=3.5u
XM3 trk_late trk_delay1 VSSA VSSA sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM4 trk_late trk_delay1 VDDA VDDA sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC2 trk_late VSSA cap_cmim w=3.5u l=3.5u

* hold gates
* integ keeps hold low across the integ_req to track_req handover, where the two requests can race
XM5 track_clear_s0 track_req VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 track_clear trk_late track_clear_s0 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7 track_clear track_req VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM8 track_clear trk_late VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 integ_clear_s0 integ_req VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM10 integ_clear integ integ_clear_s0 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM11 integ_clear integ_req VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM12 integ_clear integ VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM13 hold_n_s0 track_clear VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM14 hold_n integ_clear hold_n_s0 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM15 hold_n track_clear VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM16 hold_n integ_clear VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold drivers, 0.6 pF under 1 ns at slow
XM17 hold_drive_a hold_n VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM18 hold_drive_a hold_n VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM19 hold_drive_b hold_drive_a VSSA VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM20 hold_drive_b hold_drive_a VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM21 hold hold_drive_b VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM22 hold hold_drive_b VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM23 hold_drive_c hold_n VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM24 hold_drive_c hold_n VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM25 hold_b hold_drive_c VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM26 hold_b hold_drive_c VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* hold delay, 1 to 2 ns before integ
XM27 hold_late_b hold VSSA VSSA sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM28 hold_late_b hold VDDA VDDA sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC3 hold_late_b VSSA cap_cmim w=2.5u l=2.5u

* integ gate
XM29 integ_n_s0 integ_req VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM30 integ_n hold_late_b integ_n_s0 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM31 integ_n integ_req VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM32 integ_n hold_late_b VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* integ drivers, 1.2 pF under 1 ns at slow
XM33 integ_drive_a integ_n VSSA VSSA sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM34 integ_drive_a integ_n VDDA VDDA sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XM35 integ_drive_b integ_drive_a VSSA VSSA sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XM36 integ_drive_b integ_drive_a VDDA VDDA sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM37 integ integ_drive_b VSSA VSSA sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM38 integ integ_drive_b VDDA VDDA sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* integ_b is driven from integ, so the arrays' VREFP switches open only after their top plates
XM41 integ_b integ VSSA VSSA sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM42 integ_b integ VDDA VDDA sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* integ delay sets the eq width
XM43 integ_off integ VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM44 integ_off integ VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XM45 integ_delay1 integ_off VSSA VSSA sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM46 integ_delay1 integ_off VDDA VDDA sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC4 integ_delay1 VSSA cap_cmim w=2.1u l=2.1u
XM47 integ_delay2 integ_delay1 VSSA VSSA sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM48 integ_delay2 integ_delay1 VDDA VDDA sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC5 integ_delay2 VSSA cap_cmim w=2.1u l=2.1u
XM49 integ_delay3 integ_delay2 VSSA VSSA sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM50 integ_delay3 integ_delay2 VDDA VDDA sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC6 integ_delay3 VSSA cap_cmim w=2.1u l=2.1u
XM51 integ_delay4 integ_delay3 VSSA VSSA sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM52 integ_delay4 integ_delay3 VDDA VDDA sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC7 integ_delay4 VSSA cap_cmim w=2.1u l=2.1u
XM53 integ_late integ_delay4 VSSA VSSA sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM54 integ_late integ_delay4 VDDA VDDA sg13_lv_pmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XC8 integ_late VSSA cap_cmim w=2.1u l=2.1u

* eq gate, after both integ rails are off
XM55 eq_n_s0 integ_off VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM56 eq_n_s1 integ_b eq_n_s0 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM57 eq_n integ_late eq_n_s1 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM58 eq_n integ_off VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM59 eq_n integ_b VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM60 eq_n integ_late VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* eq drivers, 0.5 pF
XM61 eq_drive_a eq_n VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM62 eq_drive_a eq_n VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM63 eq_drive_b eq_drive_a VSSA VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM64 eq_drive_b eq_drive_a VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM65 eq eq_drive_b VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM66 eq eq_drive_b VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM67 eq_drive_c eq_n VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM68 eq_drive_c eq_n VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM69 eq_b eq_drive_c VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM70 eq_b eq_drive_c VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ptop gate, after the eq pulse
XM71 eq_done_s0 integ_late VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM72 eq_done eq eq_done_s0 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM73 eq_done integ_late VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM74 eq_done eq VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM75 ptop_n_s0 track_req VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM76 ptop_n_s1 eq_done ptop_n_s0 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM77 ptop_n eq_b ptop_n_s1 VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM78 ptop_n track_req VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM79 ptop_n eq_done VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM80 ptop_n eq_b VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ptop driver, 0.5 pF
XM81 ptop_drive_a ptop_n VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM82 ptop_drive_a ptop_n VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM83 ptop_drive_b ptop_drive_a VSSA VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM84 ptop_drive_b ptop_drive_a VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM85 ptop ptop_drive_b VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM86 ptop ptop_drive_b VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ptop delay, trk falls about 1 ns after ptop
XM87 ptop_delay1 ptop VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM88 ptop_delay1 ptop VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC9 ptop_delay1 VSSA cap_cmim w=4u l=4u
XM89 ptop_late ptop_delay1 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM90 ptop_late ptop_delay1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC10 ptop_late VSSA cap_cmim w=4u l=4u

* trk gate, rises with ptop
XM91 trk_n_s0 ptop_drive_a VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM92 trk_n ptop_late trk_n_s0 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM93 trk_n ptop_drive_a VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM94 trk_n ptop_late VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trk drivers, 0.3 pF
XM95 trk_drive_a trk_n VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM96 trk_drive_a trk_n VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM97 trk_drive_b trk_drive_a VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM98 trk_drive_b trk_drive_a VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM99 trk trk_drive_b VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM100 trk trk_drive_b VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM101 trk_drive_c trk_n VSSA VSSA sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XM102 trk_drive_c trk_n VDDA VDDA sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XM103 trk_b trk_drive_c VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM104 trk_b trk_drive_c VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* zoom array rails, low from hold falling until integ has fallen, rails_b = not(integ or integ_req and hold_b)
* the rails then drive the bottom plates before the summing switches close, so the step of the
* first rail is not taken onto OTA1's inputs, and they still open only after the top plates
XM105 rails_b integ VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM106 rails_b integ_req rails_s0 VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM107 rails_s0 hold_b VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM108 rails_b integ rails_s1 VDDA sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM109 rails_s1 integ_req VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM110 rails_s1 hold_b VDDA VDDA sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* wire loads of the phase nets across the SAR and the modulator, at 0.1 fF/um of metal 2
* integ and integ_b, 500 um, to the summing, refresh and int2 switches, the quantiser, both zoom arrays and the SAR
Cwire_integ integ VSSA 50f
Cwire_integ_b integ_b VSSA 50f
* hold and hold_b, 450 um, to the refresh and int2 switches, the SAR arrays and both zoom arrays
Cwire_hold hold VSSA 45f
Cwire_hold_b hold_b VSSA 45f
* ptop, trk and trk_b, 350 um, to the SAR and zoom top-plate switches and the four bootstrap switches
Cwire_ptop ptop VSSA 35f
Cwire_trk trk VSSA 35f
Cwire_trk_b trk_b VSSA 35f
* eq and eq_b, 300 um, to the equalisers of the SAR and zoom arrays, and rails_b, 300 um, to the zoom arrays
Cwire_eq eq VSSA 30f
Cwire_eq_b eq_b VSSA 30f
Cwire_rails_b rails_b VSSA 30f
.ends
