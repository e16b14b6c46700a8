* tac_integrator conversion stage

.subckt tac_integrator_ota vdda vssa inp inn out vbp vbpc vbn vbnc
* input pair and tail
xm0 tail vbn vssa vssa sg13_hv_nmos w=90u l=1u ng=12 ad=13.05p as=15.22p pd=93.48u ps=109.1u  ; 9x the bias diode, 180 uA, 80 uA under the folding current
xm1 f1 inp tail vssa sg13_hv_nmos w=64u l=0.6u ng=8 ad=9.28p as=11.6p pd=66.32u ps=82.9u  ; gm/Id near 14 at 90 uA, short L keeps the gate load small
xm2 f2 inn tail vssa sg13_hv_nmos w=64u l=0.6u ng=8 ad=9.28p as=11.6p pd=66.32u ps=82.9u

* folding current sources
xm3 f1 vbp vdda vdda sg13_hv_pmos w=156u l=1u ng=20 ad=22.62p as=24.88p pd=161.8u ps=178u  ; 13x the 20 uA diode at its L, 260 uA, L=1u for ro
xm4 f2 vbp vdda vdda sg13_hv_pmos w=156u l=1u ng=20 ad=22.62p as=24.88p pd=161.8u ps=178u

* folded cascodes
xm5 x vbpc f1 vdda sg13_hv_pmos w=64u l=0.5u ng=8 ad=9.28p as=11.6p pd=66.32u ps=82.9u  ; wide for low Vdsat at the output, short L for the folding pole
xm6 out vbpc f2 vdda sg13_hv_pmos w=64u l=0.5u ng=8 ad=9.28p as=11.6p pd=66.32u ps=82.9u

* wide-swing cascode mirror
xm7 x vbnc y1 vssa sg13_hv_nmos w=72u l=1.2u ng=10 ad=10.44p as=12.53p pd=74.9u ps=89.88u  ; L=1.2u for ro, the same on both sides keeps the mirror balanced
xm8 out vbnc y2 vssa sg13_hv_nmos w=72u l=1.2u ng=10 ad=10.44p as=12.53p pd=74.9u ps=89.88u
xm9 y1 x vssa vssa sg13_hv_nmos w=72u l=0.6u ng=10 ad=10.44p as=12.53p pd=74.9u ps=89.88u  ; wide for drain margin, short L keeps the mirror pole high
xm10 y2 x vssa vssa sg13_hv_nmos w=72u l=0.6u ng=10 ad=10.44p as=12.53p pd=74.9u ps=89.88u

.ends tac_integrator_ota

.subckt tac_integrator vdda vssa vref st stb sp spb i_p i_n i_pr i_nr ib pd pdb intp intn vgp vgp_amp vgn vgn_amp
* bias from the 20 uA sink
xmb1 ib ib vdda vdda sg13_hv_pmos w=12u l=1u ng=2 ad=1.74p as=3.48p pd=12.58u ps=25.16u  ; unit of the folding source, same L, sets vbp
xmb4 vbn ib vdda vdda sg13_hv_pmos w=12u l=1u ng=2 ad=1.74p as=3.48p pd=12.58u ps=25.16u  ; 20 uA copies
xmb5 vbn vbn vssa vssa sg13_hv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u  ; unit of the tail
xmb6 vbnc ib vdda vdda sg13_hv_pmos w=12u l=1u ng=2 ad=1.74p as=3.48p pd=12.58u ps=25.16u
xmb7 vbnc vbnc vssa vssa sg13_hv_nmos w=1.8u l=2u ad=0.522p as=0.522p pd=4.18u ps=4.18u  ; weak diode, 0.15 V of margin on the mirror
xmb3 vbpc vbn vssa vssa sg13_hv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u  ; 20 uA copy
xmb2 vbpc vbpc vdda vdda sg13_hv_pmos w=2.2u l=1u ad=0.638p as=0.638p pd=4.98u ps=4.98u  ; weak diode, 0.15 V of margin on the folding source

* power-down clamps
xmd1 ib pdb vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; minimum size, static clamps
xmd2 vbpc pdb vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmd3 vbn pd vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmd4 vbnc pd vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmd5 intp pd vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; minimum size to keep intp leakage low
xmd6 intn pd vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u

* amplifiers
xotap vdda vssa vref vgp_amp intp ib vbpc vbn vbnc tac_integrator_ota
xotan vdda vssa vref vgn_amp intn ib vbpc vbn vbnc tac_integrator_ota

* conversion capacitors, six units a side
* Magic's cap_cmim generator stops at 30 um, so 29.8 um units: 6 x 1.337 pF = 8.02 pF a side.
xcp1 intp vgp cap_cmim w=29.8u l=29.8u
xcp2 intp vgp cap_cmim w=29.8u l=29.8u
xcp3 intp vgp cap_cmim w=29.8u l=29.8u
xcp4 intp vgp cap_cmim w=29.8u l=29.8u
xcp5 intp vgp cap_cmim w=29.8u l=29.8u
xcp6 intp vgp cap_cmim w=29.8u l=29.8u
xcn1 intn vgn cap_cmim w=29.8u l=29.8u
xcn2 intn vgn cap_cmim w=29.8u l=29.8u
xcn3 intn vgn cap_cmim w=29.8u l=29.8u
xcn4 intn vgn cap_cmim w=29.8u l=29.8u
xcn5 intn vgn cap_cmim w=29.8u l=29.8u
xcn6 intn vgn cap_cmim w=29.8u l=29.8u

* reset switches
xrp intp stb vgp vssa sg13_hv_nmos w=99.96u l=0.45u ng=14 ad=14.5p as=16.57p pd=104.1u ps=118.9u  ; 40 ohm, 10 mV drop at 240 uA; a pMOS adds 5x the capacitance per ohm
xrn intn stb vgn vssa sg13_hv_nmos w=99.96u l=0.45u ng=14 ad=14.5p as=16.57p pd=104.1u ps=118.9u

* half-size dummies
* They cancel the reset switch charge, which otherwise kicks both OTAs into slewing at start.
xrpd1 intp st intp vssa sg13_hv_nmos w=50u l=0.45u ng=8 ad=7.25p as=9.062p pd=52.32u ps=65.4u
xrpd2 vgp st vgp vssa sg13_hv_nmos w=50u l=0.45u ng=8 ad=7.25p as=9.062p pd=52.32u ps=65.4u
xrnd1 intn st intn vssa sg13_hv_nmos w=50u l=0.45u ng=8 ad=7.25p as=9.062p pd=52.32u ps=65.4u
xrnd2 vgn st vgn vssa sg13_hv_nmos w=50u l=0.45u ng=8 ad=7.25p as=9.062p pd=52.32u ps=65.4u

* dump node buffer
* In hold the four currents are dumped into one node held at vref, so that every
* mirror output stays near its reset voltage and its cascode lines are not kicked
* when the currents return. The buffer only carries the few uA by which the
* sourced and sunk pairs differ.
xdt dtail vbn vssa vssa sg13_hv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u  ; 20 uA copy of the bias unit
xd1 dmir vref dtail vssa sg13_hv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xd2 dump dump dtail vssa sg13_hv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xd3 dmir dmir vdda vdda sg13_hv_pmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xd4 dump dmir vdda vdda sg13_hv_pmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xdc dump vssa cap_cmim w=25.8u l=25.8u  ; 1 pF takes the switching edges

* steer i_n and i_pr
* The replica switch's channel charge lands on intp at stop and lifts it by about
* 0.1 V for 1 ns. It is kept narrow, and a dummy on the opposite phase takes most
* of the charge back.
xsn1 vgp spb i_n vssa sg13_hv_nmos w=6u l=0.45u ad=1.74p as=1.74p pd=12.58u ps=12.58u  ; small for low injection, 0.15 V drop
xsn2 dump sp i_n vssa sg13_hv_nmos w=6u l=0.45u ad=1.74p as=1.74p pd=12.58u ps=12.58u  ; same drop as xsn1
xsr1 intp sp i_pr vdda sg13_hv_pmos w=16u l=0.4u ng=2 ad=2.32p as=4.64p pd=16.58u ps=33.16u  ; 0.1 V drop at 240 uA, the replica's own compliance limits first
xsr1d intp spb intp vdda sg13_hv_pmos w=3u l=0.4u ad=0.87p as=0.87p pd=6.58u ps=6.58u  ; under a fifth of xsr1, sized on the kick at ff_3v6_125
xsr2 dump spb i_pr vdda sg13_hv_pmos w=16u l=0.4u ng=2 ad=2.32p as=4.64p pd=16.58u ps=33.16u  ; same drop as xsr1

* steer i_p and i_nr
xsp1 vgn sp i_p vdda sg13_hv_pmos w=15u l=0.4u ng=2 ad=2.175p as=4.35p pd=15.58u ps=31.16u  ; 0.26 V drop, well inside the mirror compliance
xsp2 dump spb i_p vdda sg13_hv_pmos w=15u l=0.4u ng=2 ad=2.175p as=4.35p pd=15.58u ps=31.16u  ; same drop as xsp1
xsq1 intn spb i_nr vssa sg13_hv_nmos w=10u l=0.45u ad=2.9p as=2.9p pd=20.58u ps=20.58u  ; keeps i_nr 0.55 V above vssa at vref - 0.9 V
xsq1d intn sp intn vssa sg13_hv_nmos w=1.5u l=0.45u ad=0.435p as=0.435p pd=3.58u ps=3.58u  ; dummy for xsq1, sized on the kick at ff_3v6_125
xsq2 dump sp i_nr vssa sg13_hv_nmos w=10u l=0.45u ad=2.9p as=2.9p pd=20.58u ps=20.58u  ; same drop as xsq1

.ends tac_integrator
