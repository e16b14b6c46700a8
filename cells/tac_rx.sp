* ginger-ramp start and stop receiver

.subckt tac_rx vdda vssa inp inn ib pd pdb out

* bias from the 20 uA line
xmpb ib ib vdda vdda sg13_hv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; diode for the 20 uA line
xmpt nb ib vdda vdda sg13_hv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; 20 uA to the nMOS diode
xmpc vc ib vdda vdda sg13_hv_pmos w=4u l=2u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; 20 uA to the cascode stack
xmnb nb nb vssa vssa sg13_hv_nmos w=2u l=1u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; tail mirror diode

* cascode gate stack: Vgs + Vbe + 0.5 V puts each collector near Vbe + 0.5 V
xmcd vc vc vcm vssa sg13_hv_nmos w=3u l=0.45u ad=0.87p as=0.87p pd=6.58u ps=6.58u ; a tenth of the cascode at a tenth of its current
xqcd vcm vcm vcq vssa npn13G2 Nx=1 selft=0
xrcd vcq vssa vssa rppd w=1u l=96u ; 25 kOhm, 0.5 V at 20 uA

* input pair
* Self-heating is off because the thermal node stalls the solver at zero current, and the rise is under 5 K.
xq1 c1 inp e vssa npn13G2 Nx=2 selft=0 ; 400 uA tail, near peak fT at Nx=2
xq2 c2 inn e vssa npn13G2 Nx=2 selft=0
xmt e nb vssa vssa sg13_hv_nmos w=40u l=1u ad=11.6p as=11.6p pd=80.6u ps=80.6u ; 20x the diode, Vdsat under the 0.3 V emitter at -40 C
xmk1 c1 nb vssa vssa sg13_hv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 10 uA keeps the off side biased
xmk2 c2 nb vssa vssa sg13_hv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* hv cascodes hold Vce under 1.5 V
xmc1 d1 vc c1 vssa sg13_hv_nmos w=30u l=0.45u ad=8.7p as=8.7p pd=60.6u ps=60.6u ; 200 uA at 0.2 V overdrive
xmc2 d2 vc c2 vssa sg13_hv_nmos w=30u l=0.45u ad=8.7p as=8.7p pd=60.6u ps=60.6u

* fold the collector currents into a push-pull output
xmp1 d1 d1 vdda vdda sg13_hv_pmos w=20u l=0.4u ad=5.8p as=5.8p pd=40.6u ps=40.6u ; diode load, 400 uA at about 1 V
xmp2 d2 d2 vdda vdda sg13_hv_pmos w=20u l=0.4u ad=5.8p as=5.8p pd=40.6u ps=40.6u
xmp3 o2 d1 vdda vdda sg13_hv_pmos w=10u l=0.4u ad=2.9p as=2.9p pd=20.6u ps=20.6u ; half the collector current, 200 uA pull-up
xmp4 m d2 vdda vdda sg13_hv_pmos w=10u l=0.4u ad=2.9p as=2.9p pd=20.6u ps=20.6u
xmn5 m m vssa vssa sg13_hv_nmos w=5u l=0.45u ad=1.45p as=1.45p pd=10.58u ps=10.58u
xmn6 o2 m vssa vssa sg13_hv_nmos w=5u l=0.45u ad=1.45p as=1.45p pd=10.58u ps=10.58u ; 200 uA pull-down

* CMOS output
xi1n o3 o2 vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; small, o2 slews on 200 uA
xi1p o3 o2 vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xi2n out o3 vssa vssa sg13_hv_nmos w=4u l=0.45u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xi2p out o3 vdda vdda sg13_hv_pmos w=8u l=0.4u ad=2.32p as=2.32p pd=16.58u ps=16.58u

* power-down
xsd1 ib pdb vdda vdda sg13_hv_pmos w=1u l=0.4u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsd2 nb pd vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsd3 vc pd vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsd4 o2 pd vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsd5 d1 pdb vdda vdda sg13_hv_pmos w=1u l=0.4u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsd6 d2 pdb vdda vdda sg13_hv_pmos w=1u l=0.4u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xsd7 m pd vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* estimated wire loads, removed when drawn
cw_inp inp vssa 20f
cw_inn inn vssa 20f
cw_d1 d1 vssa 15f
cw_d2 d2 vssa 15f
cw_out out vssa 20f
.ends tac_rx
