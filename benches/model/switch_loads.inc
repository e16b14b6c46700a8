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
