.subckt integrator1 inp inn y1p y1n VREFP VREFN VCM VCMX sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20 sp21 sp22 sp23 sp24 sp25 sp26 sp27 sp28 sp29 sp30 sp31
+ sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sn20 sn21 sn22 sn23 sn24 sn25 sn26 sn27 sn28 sn29 sn30 sn31
+ ptop trk trk_b integ integ_b hold hold_b eq eq_b rails_b rst rst_b vbp vbpc vbnc vbn VDDA VSSA

* sampling switches
Xboot_p inp sample_p gate_p trk trk_b VDDA VSSA bootstrap_switch
Xboot_n inn sample_n gate_n trk trk_b VDDA VSSA bootstrap_switch

* sampling arrays
Xarray_p inp gate_p top_p sp0 sp1 sp2 sp3 sp4 sp5 sp6 sp7 sp8 sp9 sp10 sp11 sp12 sp13 sp14 sp15 sp16 sp17 sp18 sp19 sp20 sp21 sp22 sp23 sp24 sp25 sp26 sp27 sp28 sp29 sp30 sp31
+ VREFP VREFN integ rails_b eq eq_b VDDA VSSA zoom_dac
Xarray_n inn gate_n top_n sn0 sn1 sn2 sn3 sn4 sn5 sn6 sn7 sn8 sn9 sn10 sn11 sn12 sn13 sn14 sn15 sn16 sn17 sn18 sn19 sn20 sn21 sn22 sn23 sn24 sn25 sn26 sn27 sn28 sn29 sn30 sn31
+ VREFP VREFN integ rails_b eq eq_b VDDA VSSA zoom_dac

* top plates to VCMX in track, about 300 ohm against 2 pF
XMtop_p top_p ptop VCMX VSSA sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMtop_n top_n ptop VCMX VSSA sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* top plates to the virtual grounds in integ, well below the OTA's settling time constant
XMsum_p top_p integ sum_p VSSA sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMsum_n top_n integ sum_n VSSA sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* the positive array feeds the inverting input, so y1 rises with the input
Xota sum_n sum_p y1p y1n VCM vbp vbpc vbnc vbn integ integ_b hold hold_b VDDA VSSA ota1

* reset, each Cint1 plate to its steady-state level
XMrst_sum_p sum_p rst VCMX VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrst_sum_n sum_n rst VCMX VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* transmission gates, because VCM is mid-rail at 1.08 V and -40 C
XMrst_out_pn y1p rst VCM VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrst_out_pp y1p rst_b VCM VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMrst_out_nn y1n rst VCM VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMrst_out_np y1n rst_b VCM VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
Cwire_gate_p gate_p VSSA 15f
Cwire_gate_n gate_n VSSA 15f
Cwire_top_p top_p VSSA 20f
Cwire_top_n top_n VSSA 20f
Cwire_sum_p sum_p VSSA 10f
Cwire_sum_n sum_n VSSA 10f
Cwire_y1p y1p VSSA 15f
Cwire_y1n y1n VSSA 15f
Cwire_sample_p sample_p VSSA 2f
Cwire_sample_n sample_n VSSA 2f

.ends integrator1
