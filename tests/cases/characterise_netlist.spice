* cells of a characterisation test
.subckt ota1 inp inn outp outn VCM vbp vbpc vbnc vbn integ integ_b hold hold_b VDDA VSSA
X7 cmfb outn cap_cmim l=11.49u w=11.49u
X23 inn outp cap_cmim l=51.59u w=51.59u
X24 outn inp cap_cmim
+ l=51.59u w=51.59u
* X25 inp outn cap_cmim l=1u w=1u
.ends
.subckt zoom_dac in gate top s0 s1 VSSA
XC1 top bottom0 cap_cmim w=6.4u l=6.405u
XC2 top bottom1 cap_cmim w=6.4u l=6.405u
.ends
