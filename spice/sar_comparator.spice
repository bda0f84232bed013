.subckt sar_comparator inp inn clk trim3 trim2 trim1 trim0 out out_b ib VDDA VSSA

* bias mirror
* wide for a low saturation voltage, so the tail keeps about 0.25 V at 1.08 V and -40 C
XMbias ib ib VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtail1 tail ib VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtail2 tail ib VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* preamplifier
* wide input pair in weak inversion leaves the tail headroom at 1.08 V with the inputs at 0.3 V
XMinp pre_a inp tail VDDA sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMinn pre_b inn tail VDDA sg13_lv_pmos w=8u l=0.4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* loads of about 70 kohm set the output common mode near 0.38 V, low enough for the PMOS latch at 1.08 V
XRloada pre_a VSSA VSSA rppd w=0.5u l=135u
XRloadb pre_b VSSA VSSA rppd w=0.5u l=135u

* offset trim
* about 0.1 uA a unit, so a code step is about 2.3 mV at the input
* 8, 4, 2 and 1 unit fingers and the fixed unit on pre_b balance at code 8
* fingers of one unit each, because a wide device gives less current per width than narrow ones and left 1 mV of offset at code 8
XMtrim3 t3 ib VDDA VDDA sg13_lv_pmos w=8u l=9u ng=8 as=1.53p ad=1.53p ps=12.06u pd=12.06u
XMtrim2 t2 ib VDDA VDDA sg13_lv_pmos w=4u l=9u ng=4 as=0.85p ad=0.85p ps=6.7u pd=6.7u
XMtrim1 t1 ib VDDA VDDA sg13_lv_pmos w=2u l=9u ng=2 as=0.51p ad=0.51p ps=4.02u pd=4.02u
XMtrim0 t0 ib VDDA VDDA sg13_lv_pmos w=1u l=9u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMtrimfix tfix ib VDDA VDDA sg13_lv_pmos w=1u l=9u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trim steering
* PMOS switches with the gate at ground leave the sources about 0.4 V at 1.08 V; NMOS ones starved them
* one finger a unit keeps every source at the same drain voltage
XMsteer3a pre_a trim3_b t3 VDDA sg13_lv_pmos w=2.4u l=0.13u ng=8 as=0.459p ad=0.459p ps=5.76u pd=5.76u
XMsteer3b pre_b trim3 t3 VDDA sg13_lv_pmos w=2.4u l=0.13u ng=8 as=0.459p ad=0.459p ps=5.76u pd=5.76u
XMsteer2a pre_a trim2_b t2 VDDA sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.255p ad=0.255p ps=3.2u pd=3.2u
XMsteer2b pre_b trim2 t2 VDDA sg13_lv_pmos w=1.2u l=0.13u ng=4 as=0.255p ad=0.255p ps=3.2u pd=3.2u
XMsteer1a pre_a trim1_b t1 VDDA sg13_lv_pmos w=0.6u l=0.13u ng=2 as=0.153p ad=0.153p ps=1.92u pd=1.92u
XMsteer1b pre_b trim1 t1 VDDA sg13_lv_pmos w=0.6u l=0.13u ng=2 as=0.153p ad=0.153p ps=1.92u pd=1.92u
XMsteer0a pre_a trim0_b t0 VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsteer0b pre_b trim0 t0 VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsteerfix pre_b VSSA tfix VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* trim inverters
XMinv3n trim3_b trim3 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMinv3p trim3_b trim3 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMinv2n trim2_b trim2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMinv2p trim2_b trim2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMinv1n trim1_b trim1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMinv1p trim1_b trim1 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMinv0n trim0_b trim0 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMinv0p trim0_b trim0 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* clock inverter
XMclkn clk_b clk VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMclkp clk_b clk VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* strongarm latch
* PMOS input pair because the preamplifier output sits low
XMlatchtail ltail clk_b VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* longer than minimum so the latch offset stays small after the preamplifier gain
XMlatcha la pre_a ltail VDDA sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlatchb lb pre_b ltail VDDA sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMcrossa set clear la VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMcrossb clear set lb VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpullset set clear VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpullclear clear set VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch reset low
XMresetset set clk_b VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMresetclear clear clk_b VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMreseta la clk_b VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMresetb lb clk_b VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sr latch
* nor pair holds the decision through the reset phase
XMnorqn1 q clear VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMnorqn2 q q_b VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMnorqp1 qs clear VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnorqp2 q q_b qs VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnorbn1 q_b set VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMnorbn2 q_b q VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMnorbp1 qbs set VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnorbp2 q_b q qbs VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output drivers
XMoutn out q_b VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoutp out q_b VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoutbn out_b q VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMoutbp out_b q VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends sar_comparator
