.subckt bootstrap_switch in out gate clk clk_b VDDA VSSA

* main switch
XMmain in gate out VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boot capacitor
* sized for about 100 fF of gate load (32 unit switches, the devices below and wiring), so the gate reaches about vin + 0.8 VDDA
XCboot top bottom cap_cmim w=16u l=16u

* recharge while off
* gate low turns the PMOS on; its well rides on the boosted node
XMcharge top gate VDDA top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* bottom plate to ground, wide so the plates are down within about 0.2 ns once released
XMbottom bottom release VSSA VSSA sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMreleasep release clk releasehigh VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMreleasen release clk VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* end of track, only once the input device is off
* release is the nor of clk and the gate, sensed through a cascode at VDDA that keeps the
* boosted gate off the thin oxides below
* the hold device outweighs the pull-up until the gate is below about 0.3 V, where the input
* device is off at the lowest input
XMsense gate VDDA sense VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMreleasesense releasehigh sense VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMreleasehold release sense VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start of track, only once the bottom plate's pull-down is off
* weak pull-up, so start rises only when release is near ground
XMstartp start release VDDA VDDA sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMstartn start release VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* start falls with clk_b at the end of track, because release now waits for the gate and the gate
* lift would otherwise stall the gate near 0.4 V
XMstartoff start clk_b VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate lift from VDDA at the start of track, so the input device conducts before the top plate
* shares its charge; without it the floating bottom plate dives 0.4 V below ground at slow
* it turns itself off once the gate is boosted above VDDA
XMgatestart VDDA start gate VSSA sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* bootstrap during track
* input device carries the gate charge onto the bottom plate
XMinput in gate bottom VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* top plate onto the gate, wide for a fast rise into the array load
XMtop top pass gate top sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* control of the top switch
* its gate follows the bottom plate in track, so no oxide sees more than VDDA
* small, because it only moves the top switch's gate
XMpassfollow pass gate bottom VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* weak and long, because the start-up pull-down below must overcome it at the slow corner
XMpassoff top gate pass top sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* the start-up pull-down sits behind a cascode at VDDA, because the node rides up with the top plate at turn-off
XMpasscasc pass VDDA passlow VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMpasson passlow clk passstart VSSA sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* weak, so the top switch follows the gate lift instead of racing it
XMpassstart passstart start bottom VSSA sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* turns the top switch off at the end of track; the node stays at or below VDDA, so its oxide is safe
XMpassup pass clk VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate discharge
* the cascode at VDDA keeps the boosted gate off the clocked device's drain
* sized for about 0.2 ns; a faster fall leaves the top plate behind and overstresses the recharge device
* 1.6 um, because the gate now carries the top plate down alone before the pull-down comes on
XMoffcasc gate VDDA off VSSA sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMoff off clk_b VSSA VSSA sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u

* parasitics of the boot capacitor loop, which floats at the start and end of track
* metal5 bottom plate, about 17 um square, 7.1 aF/um2 and 27.5 aF/um to substrate (kit extraction rules)
Cplate_bottom bottom VSSA 4f
* n-well of XMcharge, XMtop and XMpassoff, about 15 um2 and 17 um of edge at 0.07 fF/um2 and 0.47 fF/um
* (the kit's isolation-box well junction at zero bias), and about 10 um of top-plate wiring
Cwell_top top VSSA 10f
* about 10 um of metal 1 and 2 at 0.08 fF/um
Cwire_pass pass VSSA 0.8f
* short internal nodes, about 4 um of metal 1 each
Cwire_passlow passlow VSSA 0.3f
Cwire_passstart passstart VSSA 0.3f
Cwire_release release VSSA 0.5f
Cwire_releasehigh releasehigh VSSA 0.3f
Cwire_sense sense VSSA 0.3f
Cwire_start start VSSA 0.5f
Cwire_off off VSSA 0.3f

.ends bootstrap_switch
