* integrator switch gates as the drivers' loads, channels held at vref
.subckt switch_loads st stb sp spb vdda chan
xrpd1 chan st chan 0 sg13_hv_nmos w=50u l=0.45u ng=8
xrpd2 chan st chan 0 sg13_hv_nmos w=50u l=0.45u ng=8
xrnd1 chan st chan 0 sg13_hv_nmos w=50u l=0.45u ng=8
xrnd2 chan st chan 0 sg13_hv_nmos w=50u l=0.45u ng=8
xrp chan stb chan 0 sg13_hv_nmos w=99.96u l=0.45u ng=14
xrn chan stb chan 0 sg13_hv_nmos w=99.96u l=0.45u ng=14
xsn2 chan sp chan 0 sg13_hv_nmos w=6u l=0.45u
xsr1 chan sp chan vdda sg13_hv_pmos w=16u l=0.4u ng=2
xsq1d chan sp chan 0 sg13_hv_nmos w=1.5u l=0.45u
xsp1 chan sp chan vdda sg13_hv_pmos w=15u l=0.4u ng=2
xsq2 chan sp chan 0 sg13_hv_nmos w=10u l=0.45u
xsn1 chan spb chan 0 sg13_hv_nmos w=6u l=0.45u
xsr1d chan spb chan vdda sg13_hv_pmos w=3u l=0.4u
xsr2 chan spb chan vdda sg13_hv_pmos w=16u l=0.4u ng=2
xsp2 chan spb chan vdda sg13_hv_pmos w=15u l=0.4u ng=2
xsq1 chan spb chan 0 sg13_hv_nmos w=10u l=0.45u
.ends switch_loads

* input of the buffer's filter bypass driver as the load of clrb_h
.subckt bypass_loads clrb_h vdda
xbn 0 clrb_h 0 0 sg13_hv_nmos w=1u l=8u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xbp vdda clrb_h vdda vdda sg13_hv_pmos w=4u l=0.4u ad=1.16p as=1.16p pd=8.58u ps=8.58u
.ends bypass_loads
