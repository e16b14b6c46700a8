* ginger-ramp edge capture and level shifters

* 3.3 V inverter
.subckt tac_ctrl_inv a y vdd vss wn=1u wp=2u
xmn y a vss vss sg13_hv_nmos w={wn} l=0.45u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
xmp y a vdd vdd sg13_hv_pmos w={wp} l=0.4u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends tac_ctrl_inv

* 3.3 V two-input NAND
.subckt tac_ctrl_nand2 a b y vdd vss wn=2u wp=2u
xmna y a mid vss sg13_hv_nmos w={wn} l=0.45u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
xmnb mid b vss vss sg13_hv_nmos w={wn} l=0.45u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
xmpa y a vdd vdd sg13_hv_pmos w={wp} l=0.4u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
xmpb y b vdd vdd sg13_hv_pmos w={wp} l=0.4u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends tac_ctrl_nand2

* 3.3 V two-input NOR
.subckt tac_ctrl_nor2 a b y vdd vss wn=1u wp=4u
xmna y a vss vss sg13_hv_nmos w={wn} l=0.45u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
xmnb y b vss vss sg13_hv_nmos w={wn} l=0.45u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
xmpa mid a vdd vdd sg13_hv_pmos w={wp} l=0.4u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
xmpb y b mid vdd sg13_hv_pmos w={wp} l=0.4u ad={wp*0.29u} as={wp*0.29u} pd={2*(wp+0.29u)} ps={2*(wp+0.29u)}
.ends tac_ctrl_nor2

* 3.3 V transmission gate, on while en is high
.subckt tac_ctrl_tg a y en enb vdd vss
xmn a en y vss sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xmp a enb y vdd sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
.ends tac_ctrl_tg

* rising-edge flip-flop with dominant clear
.subckt tac_ctrl_dff d ck clr clrb q qb vdd vss
* local clocks
xck1 ck ckb vdd vss tac_ctrl_inv
xck2 ckb ckd vdd vss tac_ctrl_inv

* master, transparent while ck is low
xtg1 d ma ckb ckd vdd vss tac_ctrl_tg
xma ma clrb mb vdd vss tac_ctrl_nand2
xmc mb mc vdd vss tac_ctrl_inv
xtg2 mc ma ckd ckb vdd vss tac_ctrl_tg

* slave, transparent while ck is high
xtg3 mb sa ckd ckb vdd vss tac_ctrl_tg
xsq sa clr q vdd vss tac_ctrl_nor2
xsb q qb vdd vss tac_ctrl_inv
xtg4 qb sa ckb ckd vdd vss tac_ctrl_tg
.ends tac_ctrl_dff

* switch driver with complementary outputs of matched delay
.subckt tac_ctrl_drive a y yb vdd vss
xi1 a n1 vdd vss tac_ctrl_inv wn=2u wp=4u
xi2 n1 y vdd vss tac_ctrl_inv wn=4u wp=8u ; drives the switch gates of one phase
xtg a m1 vdd vss vdd vss tac_ctrl_tg ; stands in for one inverter delay
xj1 m1 yb vdd vss tac_ctrl_inv wn=4u wp=8u
.ends tac_ctrl_drive

* 1.2 V to 3.3 V level shifter
* Without vddd both pull-downs are off, so seth (out high) or setl (out low) sets the latch instead.
.subckt tac_ctrl_up in out outb vdda vddd vss seth setl
xmni inb in vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.21p as=0.21p pd=2.06u ps=2.06u
xmpi inb in vddd vddd sg13_lv_pmos w=1.12u l=0.13u ad=0.32p as=0.32p pd=2.82u ps=2.82u
xmn1 x in vss vss sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 1.08 V gate drive must beat the pMOS
xmn2 xb inb vss vss sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmp1 x xb vdda vdda sg13_hv_pmos w=0.3u l=0.8u ad=0.09p as=0.09p pd=1.18u ps=1.18u ; weak, long L for the ratio at ss -40 C
xmp2 xb x vdda vdda sg13_hv_pmos w=0.3u l=0.8u ad=0.09p as=0.09p pd=1.18u ps=1.18u
xo1 xb outb vdda vss tac_ctrl_inv
xo2 outb out vdda vss tac_ctrl_inv

* set the latch while vddd is absent
xmsh x seth vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.09p as=0.09p pd=1.18u ps=1.18u ; full vdda gate drive beats the weak pMOS, small load on x
xmsl xb setl vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.09p as=0.09p pd=1.18u ps=1.18u ; the same load on xb
xmsi inb seth vss vss sg13_hv_nmos w=0.3u l=0.45u ad=0.09p as=0.09p pd=1.18u ps=1.18u ; holds xmn2 off while out is set high
.ends tac_ctrl_up

* 3.3 V to 1.2 V level shifter
.subckt tac_ctrl_down in out vddd vss
xmn1 x in vss vss sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u ; thick oxide takes the 3.3 V gate
xmp1 x in vddd vddd sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xmn2 out x vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.21p as=0.21p pd=2.06u ps=2.06u
xmp2 out x vddd vddd sg13_lv_pmos w=1.12u l=0.13u ad=0.32p as=0.32p pd=2.82u ps=2.82u
.ends tac_ctrl_down

.subckt tac_ctrl vdda vssa vddd vssd start stop ovr arm clr pd_lv boost_lv st stb sp spb pd pdb boost boostb
+ started stopped ovr_lv clrb_h

* detect a missing logic supply
* Without vddd the long pMOS holds nolog at vdda with tens of nA against any load on the node. With
* vddd present its gate sits at vddd, xmdn sinks its current and the keeper is off. As its channel
* forms, the long pMOS draws charge from nolog, so the capacitor lifts nolog with vdda past xinolog's
* threshold and the keeper takes it the rest of the way.
xmdp nolog vddd vdda vdda sg13_hv_pmos w=0.3u l=320u ad=0.09p as=0.09p pd=1.18u ps=1.18u ; 17 to 39 nA without vddd, 17 to 53 nA into xmdn with it
xcdp vdda nolog cap_cmim w=14.1u l=14.1u ; 300 fF, nolog near 1.9 V when a 20 ns ramp of vdda ends
xmdk nolog nologb vdda vdda sg13_hv_pmos w=0.3u l=40u ad=0.09p as=0.09p pd=1.18u ps=1.18u ; keeper of 0.4 to 1.2 uA
xmdn nolog vddd vssa vssa sg13_hv_nmos w=4u l=0.45u ad=1.16p as=1.16p pd=8.58u ps=8.58u ; empties xcdp and the long channel in about 10 ns once vddd is up

* shift the state machine's outputs up
* Without vddd the clr and pd latches are set and the arm and boost latches cleared.
xuarm arm arm_h armb_h vdda vddd vssa vssa nolog tac_ctrl_up
xuclr clr clr_s clrb_s vdda vddd vssa nolog vssa tac_ctrl_up
xupd pd_lv pd_s pdb_s vdda vddd vssa nolog vssa tac_ctrl_up
xubst boost_lv boost_s boostb_s vdda vddd vssa vssa nolog tac_ctrl_up

* force clear and power-down, and hold boost off, without vddd
xnclr clrb_s nologb clr_h vdda vssa tac_ctrl_nand2
xnpd pdb_s nologb pd_h vdda vssa tac_ctrl_nand2
xinolog nolog nologb vdda vssa tac_ctrl_inv wn=4u wp=0.5u ; trips at 0.8 to 1.0 V, so that the keeper takes nolog early
xiclr clr_h clrb_h vdda vssa tac_ctrl_inv
xipd1 pd_h pdb vdda vssa tac_ctrl_inv wn=2u wp=4u
xipd2 pdb pd vdda vssa tac_ctrl_inv wn=2u wp=4u
xnbst boost_s nologb boostb vdda vssa tac_ctrl_nand2 wn=4u wp=4u ; series nMOS twice as wide, the drive of a 2u/4u inverter
xibst2 boostb boost vdda vssa tac_ctrl_inv wn=2u wp=4u

* start and stop latches
* Both paths are the same cells with the same loads, so their delays cancel in the interval.
* The start latch feeds its own q back into its D, so that a second start reloads the value it
* holds. The stop latch takes qstart directly, with no gate between the latches: qstart holds once
* set and only clr, which clears both, releases it, so the stop latch holds too.
xfstart dstart start clr_h clrb_h qstart qbstart vdda vssa tac_ctrl_dff
xfstop qstart stop clr_h clrb_h qstop qbstop vdda vssa tac_ctrl_dff

* start D: arm or qstart
xndstart armb_h qbstart dstart vdda vssa tac_ctrl_nand2

* over-range forces the stop only after a start
xnf ovr qstart nforce vdda vssa tac_ctrl_nand2
xnst qbstart vdda st_i vdda vssa tac_ctrl_nand2
xnsp qbstop nforce sp_i vdda vssa tac_ctrl_nand2

* load qstop and qbstop as the start side loads qstart and qbstart
xdtg qstop qdummy vssa vdda vdda vssa tac_ctrl_tg
xdnf vssa qstop ndummy vdda vssa tac_ctrl_nand2
xdnb qbstop vdda nbdummy vdda vssa tac_ctrl_nand2

* switch drivers
xdst st_i st stb vdda vssa tac_ctrl_drive
xdsp sp_i sp spb vdda vssa tac_ctrl_drive

* flags back to the state machine
xdstarted st_i started vddd vssd tac_ctrl_down
xdstopped sp_i stopped vddd vssd tac_ctrl_down
xdovr ovr ovr_lv vddd vssd tac_ctrl_down

* estimated wire loads, removed when drawn
cw_st st vssa 20f
cw_stb stb vssa 20f
cw_sp sp vssa 20f
cw_spb spb vssa 20f
cw_pd pd vssa 50f
cw_pdb pdb vssa 50f
.ends tac_ctrl
