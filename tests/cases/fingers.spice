* three fingers of one device, the middle one turned round, a lone device and a capacitor
.subckt cell a b g vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=3p pd=12u as=1p ps=4u w=2u l=0.5u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.5u pre_layout=0
X3 a g vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X4 a b cap_cmim l=10u w=10u
Cw0 a b 1e-15
.ends cell
