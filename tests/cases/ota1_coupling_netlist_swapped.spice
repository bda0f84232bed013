* ota1, extracted by Magic
.subckt ota1 a_p a_n b_p b_n s VSSA
X0 a_p s VSSA VSSA sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
X1 a_n s VSSA VSSA sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
Cw0 a_p s 1e-15
Cw1 a_n s 2e-15
Cw2 a_p b_p 5e-15
Cw3 a_n b_n 3e-15
Cw4 a_n b_p 2e-16
Cw5 b_p a_n 3e-16
Cw6 a_p a_n 4e-15
C7 b_n VSSA 6.5f
.ends ota1
