* vdta, extracted by Magic
.subckt pair vdd vss a b g
X0 a g vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.34p ps=2.34u w=2u l=1u pre_layout=0
X1 vss g a vss sg13_hv_nmos ad=0.34p pd=2.34u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X2 b g vss vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=2u pre_layout=0
Cw0 a b 1.5e-15
.ends pair
