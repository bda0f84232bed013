.subckt integrator2 y1p y1n y2p y2n VCM VCMX vbp vbpc vbnc vbn hold hold_b integ integ_b rst rst_b VDDA VSSA

* sampling capacitors, top plate toward the virtual ground
* 0.25 pF for a2 = 0.25 with the 1 pF integrating capacitors
XC1 top_p bottom_p cap_cmim w=12.86u l=12.86u
XC2 top_n bottom_n cap_cmim w=12.86u l=12.86u

* sample y1 against vcmx in hold
* transmission gates near vcm, sized for the slow corner
XM1 bottom_p hold y1p VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 bottom_p hold_b y1p VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3 bottom_n hold y1n VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 bottom_n hold_b y1n VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* nmos alone at vcmx
XM5 top_p hold VCMX VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM6 top_n hold VCMX VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* transfer in integ
* bottom plates go to vcm rather than to each other, so that each transfer
* pulls the virtual grounds' common mode back to vcmx
XM7 bottom_p integ VCM VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8 bottom_p integ_b VCM VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM9 bottom_n integ VCM VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM10 bottom_n integ_b VCM VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* y1p's charge goes to sum_n, whose capacitor drives y2p, for y2 += y1/4
XM11 top_p integ sum_n VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM12 top_n integ sum_p VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* amplifier
XOTA sum_p sum_n y2p y2n VCM vbp vbpc vbnc vbn integ integ_b hold hold_b VDDA VSSA ota2

* reset to the steady-state charge
* nmos alone at vcmx
XM13 sum_p rst VCMX VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM14 sum_n rst VCMX VSSA sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* transmission gates near vcm, sized for the slow corner
XM15 y2p rst VCM VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM16 y2p rst_b VCM VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM17 y2n rst VCM VSSA sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM18 y2n rst_b VCM VDDA sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
C1 sum_p VSSA 10f
C2 sum_n VSSA 10f
C3 top_p VSSA 5f
C4 top_n VSSA 5f
.ends integrator2
