* ota1, extracted by Magic
.subckt ota1 a_p a_n b_p s VSSA
X0 a_p s VSSA VSSA sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
X1 a_n s VSSA VSSA sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
Cw0 a_p s 2e-15
Cw1 a_n s 1e-15
Cw2 a_p b_p 3e-15
Cw6 a_p a_n 4e-15
C7 b_p VSSA 6.5f
.ends ota1
