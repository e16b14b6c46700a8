* ginger-ramp over-range comparator

.subckt tac_orcomp vdda vssa inp inm ib pd pdb out

* bias from the 20 uA line
xmpb ib ib vdda vdda sg13_hv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; diode for the 20 uA line
xmpt nb ib vdda vdda sg13_hv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xmnb nb nb vssa vssa sg13_hv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmt t nb vssa vssa sg13_hv_nmos w=6u l=1u ad=1.74p as=1.74p pd=12.58u ps=12.58u ; 60 uA tail, sets the 2.4 ns response to a 30 mV/ns ramp

* nMOS input pair, intp against vth
xm1 a inp t vssa sg13_hv_nmos w=6u l=0.45u ad=1.74p as=1.74p pd=12.58u ps=12.58u ; small devices keep the load poles fast
xm2 b inm t vssa sg13_hv_nmos w=6u l=0.45u ad=1.74p as=1.74p pd=12.58u ps=12.58u

* diode loads with cross-coupled pair for hysteresis
xm3 a a vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm4 b b vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm5 a b vdda vdda sg13_hv_pmos w=2.4u l=0.4u ad=0.696p as=0.696p pd=5.38u ps=5.38u ; 1.2 times the diode, positive feedback sets the hysteresis
xm6 b a vdda vdda sg13_hv_pmos w=2.4u l=0.4u ad=0.696p as=0.696p pd=5.38u ps=5.38u

* output stage
xm7 o a vdda vdda sg13_hv_pmos w=4u l=0.4u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; twice the load current into the output node
xm8 c b vdda vdda sg13_hv_pmos w=4u l=0.4u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xm9 c c vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm10 o c vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xi1n ob o vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xi1p ob o vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xi2n out ob vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xi2p out ob vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* power-down
xsd1 ib pdb vdda vdda sg13_hv_pmos w=1u l=0.4u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsd2 nb pd vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsd3 a pdb vdda vdda sg13_hv_pmos w=1u l=0.4u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsd4 b pdb vdda vdda sg13_hv_pmos w=1u l=0.4u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsd5 o pd vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsd6 c pd vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* estimated wire loads, removed when drawn
cw_inp inp vssa 10f
cw_inm inm vssa 10f
cw_out out vssa 15f
.ends tac_orcomp
