* tac_mirror conversion-current mirror
.subckt tac_mirror vdda vssa iref pd pdb boost boostb i_p i_n i_pr i_nr ib_int ib_cmp ib_buf ib_rxa ib_rxb ib_dac
+ vref vth

* reference diode
* The iref pin is also the cascode gate of the reference and of its copies. The
* resistor between it and the diode gate sets the bottom devices' drain headroom.
xrefx iref ngr vssa rppd w=1u l=58u b=0                                                                  ; 15 kohm, 0.3 V cascode offset
xrefc ngr iref nref_c vssa sg13_hv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u              ; 2x unit width, L=1u keeps the iref pin light
xref nref_c ngr nref_s vssa sg13_hv_nmos w=5u l=2u ad=1.45p as=1.45p pd=10.58u ps=10.58u                  ; unit, 0.4 V overdrive at 20 uA
xrefr nref_s vssa vssa rppd w=2u l=115u b=0                                                               ; 15 kohm, 0.3 V degeneration lowers gm/I to 2/V
xclamp iref pd vssa vssa sg13_hv_nmos w=4u l=0.45u ad=1.16p as=1.16p pd=8.58u ps=8.58u                  ; sinks the bench source in power-down

* start-up injector on the iref pin
* During boost it charges the cascode line until ngr reaches about 0.8 V, then
* the reference current finishes alone. Outside boost sst is held at vssa.
xst_ld sst boostb vdda vdda sg13_hv_pmos w=1u l=4u ad=0.29p as=0.29p pd=2.58u ps=2.58u                  ; about 10 uA pull-up
xst_det sst ngr vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xst_off sst boostb vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xst_inj vdda sst iref vssa sg13_hv_nmos w=4u l=0.45u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* pMOS reference diode fed from ngr
xpff_r npf_s vssa vssa rppd w=2u l=115u b=0
xpff npf_c ngr npf_s vssa sg13_hv_nmos w=5u l=2u ad=1.45p as=1.45p pd=10.58u ps=10.58u                    ; unit copy
xpffc pcas iref npf_c vssa sg13_hv_nmos w=20u l=2u ad=5.8p as=5.8p pd=40.58u ps=40.58u                  ; L=2u for ro, its drain follows vdda
xprefx pgr pcas vssa rppd w=1u l=58u b=0                                                                 ; 15 kohm, 0.3 V cascode offset
xprefc pgr pcas pref_c vdda sg13_hv_pmos w=24u l=1u ad=6.96p as=6.96p pd=48.58u ps=48.58u
xpref pref_c pgr pref_s vdda sg13_hv_pmos w=12u l=2u ad=3.48p as=3.48p pd=24.58u ps=24.58u                ; unit, 20 uA at about 1.1 V Vsg
xprefr vdda pref_s vssa rppd w=2u l=115u b=0                                                              ; 15 kohm

* cascode line for i_n
* A replica of the reference branch, so that the large i_n cascode turning on
* during boost does not pull the iref pin.
xcasf_r vdda ncf_s vssa rppd w=2u l=115u b=0
xcasf ncf_c pgr ncf_s vdda sg13_hv_pmos w=12u l=2u ad=3.48p as=3.48p pd=24.58u ps=24.58u
xcasfc ncas pcas ncf_c vdda sg13_hv_pmos w=24u l=1u ad=6.96p as=6.96p pd=48.58u ps=48.58u
xcasx ncas ncr_g vssa rppd w=1u l=58u b=0
xcasc ncr_g ncas ncr_c vssa sg13_hv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xcas ncr_c ncr_g ncr_s vssa sg13_hv_nmos w=5u l=2u ad=1.45p as=1.45p pd=10.58u ps=10.58u
xcas_r ncr_s vssa vssa rppd w=2u l=115u b=0

* gate-line filters
xfiltn_r ngr_f ngf vssa rppd w=1u l=100u b=0                                                               ; 26 kohm, keeps the corner under 300 kHz at ff_3v6_m40
xfiltn_c ngf vssa cap_cmim w=89.45u l=89.45u                                                             ; 12 pF, half the filter area
xfiltp_r pgr_f pgf vssa rppd w=1u l=85u b=0                                                                ; 160 kHz with the weaker pMOS diode
xfiltp_c vdda pgf cap_cmim w=89.45u l=89.45u

* conversion current i_n
xn_r nn_s vssa vssa rppd w=24u l=115u b=0                                                                 ; 12 units in parallel width
xn nn_c ngf nn_s vssa sg13_hv_nmos w=60u l=2u ng=12 ad=17.4p as=17.4p pd=120.58u ps=120.58u                   ; 12x unit
xn_c i_n ncas nn_c vssa sg13_hv_nmos w=120u l=1u ng=12 ad=34.8p as=34.8p pd=240.58u ps=240.58u

* conversion current i_p
xp_r vdda np_s vssa rppd w=24u l=115u b=0
xp np_c pgf np_s vdda sg13_hv_pmos w=144u l=2u ng=12 ad=41.76p as=41.76p pd=288.58u ps=288.58u                ; 12x unit
xp_c i_p pcas np_c vdda sg13_hv_pmos w=288u l=1u ng=12 ad=83.52p as=83.52p pd=576.58u ps=576.58u

* nMOS bias line, undegenerated for 0.6 V compliance
xnbf_r vdda nbf_s vssa rppd w=2u l=115u b=0
xnbf nbf_c pgr nbf_s vdda sg13_hv_pmos w=12u l=2u ad=3.48p as=3.48p pd=24.58u ps=24.58u                   ; unit copy of the pMOS diode
xnbfc ncasb pcas nbf_c vdda sg13_hv_pmos w=24u l=1u ad=6.96p as=6.96p pd=48.58u ps=48.58u
xnbx ncasb ngb vssa rppd w=1u l=63u b=0                                                                  ; 16.5 kohm, 0.33 V keeps the replica and bias sinks off the triode edge
xnbc ngb ncasb nb_c vssa sg13_hv_nmos w=20u l=1u ad=5.8p as=5.8p pd=40.58u ps=40.58u
xnb nb_c ngb vssa vssa sg13_hv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u                        ; bias unit, 20 uA

* pMOS bias line
xpbf pbf_c ngb vssa vssa sg13_hv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xpbfc pcasb ncasb pbf_c vssa sg13_hv_nmos w=20u l=1u ad=5.8p as=5.8p pd=40.58u ps=40.58u
xpbx pgb pcasb vssa rppd w=1u l=67u b=0                                                                  ; 17.5 kohm, 0.35 V keeps the pMOS replica off the triode edge
xpbc pgb pcasb pb_c vdda sg13_hv_pmos w=48u l=1u ad=13.92p as=13.92p pd=96.58u ps=96.58u
xpb pb_c pgb vdda vdda sg13_hv_pmos w=24u l=1u ad=6.96p as=6.96p pd=48.58u ps=48.58u                      ; bias unit, 20 uA

* replica i_nr
xnr nnr_c ngb vssa vssa sg13_hv_nmos w=120u l=1u ng=12 ad=34.8p as=34.8p pd=240.58u ps=240.58u                ; 12x bias unit
xnr_c i_nr ncasb nnr_c vssa sg13_hv_nmos w=240u l=1u ng=12 ad=69.6p as=69.6p pd=480.58u ps=480.58u

* replica i_pr
xpr npr_c pgb vdda vdda sg13_hv_pmos w=288u l=1u ng=12 ad=83.52p as=83.52p pd=576.58u ps=576.58u              ; 12x bias unit
xpr_c i_pr pcasb npr_c vdda sg13_hv_pmos w=576u l=1u ng=12 ad=167.04p as=167.04p pd=1152.58u ps=1152.58u

* replica cascode neutralisers
* Each replica output follows intp or intn through its switch and returns to the dump at stop, so
* the cascode's gate-drain overlap kicks pcasb and ncasb, which need about 60 ns to return. A
* half-width copy of each cascode, source and drain joined on the other replica's output, which
* swings the opposite way, puts the opposite charge on the same line.
xneu_p i_nr pcasb i_nr vdda sg13_hv_pmos w=288u l=1u ng=6 ad=83.52p as=83.52p pd=576.58u ps=576.58u    ; two overlaps of half xpr_c's width, off while i_nr stays below pcasb
xneu_n i_pr ncasb i_pr vssa sg13_hv_nmos w=120u l=1u ng=6 ad=34.8p as=34.8p pd=240.58u ps=240.58u      ; two overlaps of half xnr_c's width, off while i_pr stays above ncasb

* bias sinks
xint nint_c ngb vssa vssa sg13_hv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xint_c ib_int ncasb nint_c vssa sg13_hv_nmos w=20u l=1u ad=5.8p as=5.8p pd=40.58u ps=40.58u
xcmp ncmp_c ngb vssa vssa sg13_hv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xcmp_c ib_cmp ncasb ncmp_c vssa sg13_hv_nmos w=20u l=1u ad=5.8p as=5.8p pd=40.58u ps=40.58u

* buffer bias sink, a degenerated copy of the reference
* The buffer multiplies this current 14 times into its fixed shift, whose noise reaches the
* output unfiltered below 3 MHz, so it copies ngr like i_n and not the undegenerated ngb line.
xbuf_r nbuf_s vssa vssa rppd w=2u l=115u b=0                                                               ; 15 kohm, as under the reference
xbuf nbuf_c ngr nbuf_s vssa sg13_hv_nmos w=5u l=2u ad=1.45p as=1.45p pd=10.58u ps=10.58u                      ; unit copy
xbuf_c ib_buf iref nbuf_c vssa sg13_hv_nmos w=20u l=2u ad=5.8p as=5.8p pd=40.58u ps=40.58u                  ; L=2u for ro, as the other ngr copies
xrxa nrxa_c ngb vssa vssa sg13_hv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xrxa_c ib_rxa ncasb nrxa_c vssa sg13_hv_nmos w=20u l=1u ad=5.8p as=5.8p pd=40.58u ps=40.58u
xrxb nrxb_c ngb vssa vssa sg13_hv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xrxb_c ib_rxb ncasb nrxb_c vssa sg13_hv_nmos w=20u l=1u ad=5.8p as=5.8p pd=40.58u ps=40.58u

* DAC bias sink, a unit of i_n
* Every DAC unit copies this current, so it takes the filtered, degenerated ngf line.
xdac_r ndac_s vssa vssa rppd w=2u l=115u b=0                                                               ; 15 kohm, as under i_n
xdac ndac_c ngf ndac_s vssa sg13_hv_nmos w=5u l=2u ad=1.45p as=1.45p pd=10.58u ps=10.58u                      ; unit copy, 20 uA
xdac_c ib_dac ncas ndac_c vssa sg13_hv_nmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u

* boost feeder from ngr, 10x the reference
* The feeder's gates are switched, not its drain, so that its turn-off moves
* no channel charge onto ngr or the iref pin. It is the only boost load on ngr,
* and both boost diodes take their current from its pMOS diode.
xbpg_n ngr boost gbf vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xbpg_p ngr boostb gbf vdda sg13_hv_pmos w=1u l=0.4u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xbpg_off gbf boostb vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xbpc_n iref boost gbfc vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xbpc_p iref boostb gbfc vdda sg13_hv_pmos w=1u l=0.4u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xbpc_off gbfc boostb vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xbrf_r nbr_s vssa vssa rppd w=2u l=115u b=0 m=10
xbrf nbr_c gbf nbr_s vssa sg13_hv_nmos w=5u l=2u m=10 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xbrfc pqt gbfc nbr_c vssa sg13_hv_nmos w=10u l=1u m=10 ad=2.9p as=2.9p pd=20.58u ps=20.58u             ; same unit as the reference cascode
xbrpu pqt boost vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xbrx pqg pqt vssa rppd w=1u l=39u b=0 m=10                                                             ; 10 kohm, 0.2 V lifts pqt for the feeder cascode
xbrc pqg pqt pr_c vdda sg13_hv_pmos w=24u l=1u m=10 ad=6.96p as=6.96p pd=48.58u ps=48.58u
xbr pr_c pqg pr_s vdda sg13_hv_pmos w=12u l=2u m=10 ad=3.48p as=3.48p pd=24.58u ps=24.58u
xbrr vdda pr_s vssa rppd w=2u l=115u b=0 m=10

* boost diode for ngf, 20x the reference
* At 10x the 12 pF line was still 15 mV low when boost ended at ss_3v0_125.
xbnf_r vdda pbn_s vssa rppd w=2u l=115u b=0 m=20
xbnf pbn_c pqg pbn_s vdda sg13_hv_pmos w=12u l=2u m=20 ad=3.48p as=3.48p pd=24.58u ps=24.58u                ; 2x the feeder diode
xbnfc nbt pqt pbn_c vdda sg13_hv_pmos w=24u l=1u m=20 ad=6.96p as=6.96p pd=48.58u ps=48.58u
xbnpd nbt boostb vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xbnx nbt ngbst vssa rppd w=1u l=58u b=0 m=20
xbnc ngbst nbt nbst_c vssa sg13_hv_nmos w=10u l=1u m=20 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xbn nbst_c ngbst nbst_s vssa sg13_hv_nmos w=5u l=2u m=20 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xbnr nbst_s vssa vssa rppd w=2u l=115u b=0 m=20
xbntn ngbst boost ngf vssa sg13_hv_nmos w=5u l=0.45u ad=1.45p as=1.45p pd=10.58u ps=10.58u            ; about 1 kohm with the pMOS, small for charge injection
xbntp ngbst boostb ngf vdda sg13_hv_pmos w=5u l=0.4u ad=1.45p as=1.45p pd=10.58u ps=10.58u

* unloaded nMOS diode for the pgf sinks, 10x
* The pgf sinks copy this diode rather than ngr, so that ngr carries 10 feeder
* units instead of 30 and settles sooner.
xbaf_r vdda pba_s vssa rppd w=2u l=115u b=0 m=10
xbaf pba_c pqg pba_s vdda sg13_hv_pmos w=12u l=2u m=10 ad=3.48p as=3.48p pd=24.58u ps=24.58u
xbafc nat pqt pba_c vdda sg13_hv_pmos w=24u l=1u m=10 ad=6.96p as=6.96p pd=48.58u ps=48.58u
xbapd nat boostb vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xbax nat ngaux vssa rppd w=1u l=48u b=0 m=10                                                           ; 12.5 kohm, 0.25 V lifts nat for the sink cascodes
xbac ngaux nat na_c vssa sg13_hv_nmos w=10u l=1u m=10 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xba na_c ngaux na_s vssa sg13_hv_nmos w=5u l=2u m=10 ad=1.45p as=1.45p pd=10.58u ps=10.58u
xbar na_s vssa vssa rppd w=2u l=115u b=0 m=10

* boost diode for pgf, 20x the reference in two halves
xbps_r nbp_s vssa vssa rppd w=2u l=115u b=0 m=20
xbps nbp_c ngaux nbp_s vssa sg13_hv_nmos w=5u l=2u m=20 ad=1.45p as=1.45p pd=10.58u ps=10.58u             ; 2x the unloaded diode
xbpsc pbt nat nbp_c vssa sg13_hv_nmos w=10u l=1u m=20 ad=2.9p as=2.9p pd=20.58u ps=20.58u
xbppu pbt boost vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xbpx pgbst pbt vssa rppd w=1u l=58u b=0 m=10
xbpc pgbst pbt pbst_c vdda sg13_hv_pmos w=24u l=1u m=10 ad=6.96p as=6.96p pd=48.58u ps=48.58u
xbp pbst_c pgbst pbst_s vdda sg13_hv_pmos w=12u l=2u m=10 ad=3.48p as=3.48p pd=24.58u ps=24.58u
xbpr vdda pbst_s vssa rppd w=2u l=115u b=0 m=10
xbqx pgbst pbt vssa rppd w=1u l=58u b=0 m=10
xbqc pgbst pbt pq_c vdda sg13_hv_pmos w=24u l=1u m=10 ad=6.96p as=6.96p pd=48.58u ps=48.58u
xbq pq_c pgbst pq_s vdda sg13_hv_pmos w=12u l=2u m=10 ad=3.48p as=3.48p pd=24.58u ps=24.58u
xbqr vdda pq_s vssa rppd w=2u l=115u b=0 m=10
xbptn pgbst boost pgf vssa sg13_hv_nmos w=10u l=0.45u ad=2.9p as=2.9p pd=20.58u ps=20.58u            ; 1 kohm with the pMOS, against 12 pF
xbptp pgbst boostb pgf vdda sg13_hv_pmos w=10u l=0.4u ad=2.9p as=2.9p pd=20.58u ps=20.58u

* pMOS boost stacks parked at vdda while boost is low
* Each stack's inner node otherwise sits between two off devices, held by leakage alone, and
* with the mirror alone at ff_3v6_m40 the operating point did not solve.
xpk_pr pr_c boost vdda vdda sg13_hv_pmos w=0.5u l=0.4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xpk_pbn pbn_c boost vdda vdda sg13_hv_pmos w=0.5u l=0.4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xpk_pba pba_c boost vdda vdda sg13_hv_pmos w=0.5u l=0.4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xpk_pbst pbst_c boost vdda vdda sg13_hv_pmos w=0.5u l=0.4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xpk_pq pq_c boost vdda vdda sg13_hv_pmos w=0.5u l=0.4u ad=0.145p as=0.145p pd=1.58u ps=1.58u

* filter switch control
* The filter resistors open as soon as boost rises, so that the 12 pF lines do
* not starve the 20 uA diodes, and close about 50 ns after boost falls, once the
* boost feeders' turn-off kick has left ngr and pgr. The NOR keeps the RC delay
* off the rising edge, where it held ngr near 0.8 V for the first 50 ns.
xdly_r boost bdly vssa rppd w=1u l=385u b=0                                                              ; 100 kohm
xdly_c bdly vssa cap_cmim w=22u l=22u                                                                   ; 0.7 pF, 70 ns
xdly1p ndly bdly vdda vdda sg13_hv_pmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u                   ; long L limits the crowbar on the slow edge
xdly0p conn boost ndly vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xdly1n conn bdly vssa vssa sg13_hv_nmos w=1u l=1u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdly0n conn boost vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xdly2p connb conn vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xdly2n connb conn vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xfnsn ngr conn ngr_f vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xfnsp ngr connb ngr_f vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xfpsn pgr conn pgr_f vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xfpsp pgr connb pgr_f vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* reference divider
xdivsw ndiv_t pd vdda vdda sg13_hv_pmos w=40u l=0.4u ad=11.6p as=11.6p pd=80.58u ps=80.58u                ; about 100 ohm, 0.06% of the divider
xdiv3 ndiv_t vth vssa rppd w=1u l=158u b=0                                                               ; four 41 kohm units, 20 uA at 3.3 V
xdiv2 vth vref vssa rppd w=1u l=158u b=0
xdiv1 vref ndiv_m vssa rppd w=1u l=158u b=0
xdiv0 ndiv_m vssa vssa rppd w=1u l=158u b=0
xvref_c vref vssa cap_cmim w=25.8u l=25.8u                                                               ; 1 pF against OTA kickback
xvth_c vth vssa cap_cmim w=18.2u l=18.2u                                                                 ; 0.5 pF

* power-down clamps
xpd_ngf ngf pd vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpd_pgr pgr pdb vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpd_pgf pgf pdb vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpd_ncas ncas pd vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpd_ncasb ncasb pd vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpd_pcasb pcasb pdb vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* estimated wire loads, removed when drawn
cw_iref iref 0 30f
cw_ngf ngf 0 40f
cw_pgf pgf 0 40f
cw_ngb ngb 0 30f
cw_pgb pgb 0 30f
cw_i_n i_n 0 20f
cw_i_p i_p 0 20f
cw_i_nr i_nr 0 20f
cw_i_pr i_pr 0 20f
cw_ib_dac ib_dac 0 20f
cw_vref vref 0 60f
cw_vth vth 0 40f
.ends tac_mirror
