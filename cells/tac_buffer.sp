* tac_buffer output buffer

.subckt tac_buffer_rise vdda vssa in fb fb_amp out dith bp bpc bps bn bnc bf cmg abp abn pd pdb
* input network, a copy of the feedback network
xrin in inp vssa rppd w=2u l=14.73u  ; same R_F || C_F ahead of the gate cancels the C_F/Cp tail
xcin in inp cap_cmim w=126.6u l=126.6u
xdmf inp vdda vdda vdda sg13_hv_pmos w=60u l=0.5u ad=17.4p as=17.4p pd=120.58u ps=120.58u  ; off copy of the I_f cascode drain
xdmc inp vdda vdda vdda sg13_hv_pmos w=109.25u l=0.5u ad=31.6825p as=31.6825p pd=219.08u ps=219.08u  ; off copy of the I_c cascode drains
xctr inp vssa cap_cmim w=4.47u l=4.47u  ; 30 fF more: with the copies alone fb carried more, and each step left a tail of 0.35 mV a half with the R_F C_F time constant

* input pair and tail
xm0 tail bn vssa vssa sg13_hv_nmos w=40u l=1u ad=11.6p as=11.6p pd=80.58u ps=80.58u  ; 10x the 10 uA diode
xm1 f1 fb_amp tail vssa sg13_hv_nmos w=40u l=0.5u ad=11.6p as=11.6p pd=80.58u ps=80.58u  ; low gm/Id for slew rate
xm2 f2 inp tail vssa sg13_hv_nmos w=40u l=0.5u ad=11.6p as=11.6p pd=80.58u ps=80.58u

* folding sources and cascodes
xm3 f1 bp vdda vdda sg13_hv_pmos w=65u l=2u ad=18.85p as=18.85p pd=130.58u ps=130.58u  ; 130 uA, 50 uA pair plus 80 uA branch, 4x the ib density for low gm
xm4 f2 bp vdda vdda sg13_hv_pmos w=65u l=2u ad=18.85p as=18.85p pd=130.58u ps=130.58u
xm5 x bpc f1 vdda sg13_hv_pmos w=40u l=0.5u ad=11.6p as=11.6p pd=80.58u ps=80.58u
xm6 gp bpc f2 vdda sg13_hv_pmos w=40u l=0.5u ad=11.6p as=11.6p pd=80.58u ps=80.58u

* wide-swing cascode mirror
xm7 x bnc y1 vssa sg13_hv_nmos w=16u l=0.5u ad=4.64p as=4.64p pd=32.58u ps=32.58u
xm8 gn bnc y2 vssa sg13_hv_nmos w=16u l=0.5u ad=4.64p as=4.64p pd=32.58u ps=32.58u
xm9 y1 x vssa vssa sg13_hv_nmos w=16u l=1u ad=4.64p as=4.64p pd=32.58u ps=32.58u  ; a denser mirror overshoots the reset step
xm10 y2 x vssa vssa sg13_hv_nmos w=16u l=1u ad=4.64p as=4.64p pd=32.58u ps=32.58u

* class-AB control
xm11 gn abp gp vdda sg13_hv_pmos w=16u l=0.5u ad=4.64p as=4.64p pd=32.58u ps=32.58u
xm12 gp abn gn vssa sg13_hv_nmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.58u ps=16.58u

* output stage
xm13 out gp vdda vdda sg13_hv_pmos w=240u l=0.4u ad=69.6p as=69.6p pd=480.58u ps=480.58u  ; 450 uA quiescent keeps the output pole clear of the loop, gain margin 10 dB
xm14 out gn vssa vssa sg13_hv_nmos w=810u l=0.45u ad=234.9p as=234.9p pd=1620.58u ps=1620.58u  ; sinks the shift current, near 1.1 mA
xcc1 ccp f2 cap_cmim w=22u l=22u
xcc2 ccn y2 cap_cmim w=22u l=22u
xrc1 out ccp vssa rppd w=2u l=1.5u  ; 200 Ohm, a larger value lowers the gain margin
xrc2 out ccn vssa rppd w=2u l=1.5u

* class-AB bias stacks
xm15 sp1 sp1 vdda vdda sg13_hv_pmos w=5.3u l=0.4u ad=1.537p as=1.537p pd=11.18u ps=11.18u  ; 1/15 of the output pMOS
xm16 abp abp sp1 vdda sg13_hv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xm17 abp bn vssa vssa sg13_hv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xm18 sn1 sn1 vssa vssa sg13_hv_nmos w=3.4u l=0.45u ad=0.986p as=0.986p pd=7.38u ps=7.38u  ; 1/80 of the output nMOS
xm19 abn abn sn1 vssa sg13_hv_nmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm20 abn bp vdda vdda sg13_hv_pmos w=5u l=2u ad=1.45p as=1.45p pd=10.58u ps=10.58u

* feedback network
* The DAC current enters dith and leaves through R_dith alone, so the dither settles at the
* loop's speed. R_dith times Cp of fb is under 0.1 ns, so the input copy leaves it out.
xrf dith fb vssa rppd w=2u l=14.73u  ; 1.94 kOhm, with R_dith the 2.15 kOhm of the shift
xcf dith fb cap_cmim w=126.6u l=126.6u  ; 24 pF, shift noise corner near 3 MHz
xrdith out dith vssa rppd w=2u l=1.3u  ; 204 Ohm, 37.5 mV at the DAC's 184 uA

* shift current sources
xm21 sf bf vdda vdda sg13_hv_pmos w=240u l=1u ad=69.6p as=69.6p pd=480.58u ps=480.58u  ; 240 uA fixed part, 24x the 10 uA diode
xm22 fb bps sf vdda sg13_hv_pmos w=60u l=0.5u ad=17.4p as=17.4p pd=120.58u ps=120.58u  ; 4 uA/um, a narrow cascode keeps the fb capacitance low
xm23 sc cmg vdda vdda sg13_hv_pmos w=345u l=1u ad=100.05p as=100.05p pd=690.58u ps=690.58u  ; 15 units of 23 uA as on the falling side, so cmg moves only the common mode
xm24 fb bpc sc vdda sg13_hv_pmos w=86.25u l=0.5u ad=25.0125p as=25.0125p pd=173.08u ps=173.08u
xm30 st bf vdda vdda sg13_hv_pmos w=46u l=1u ad=13.34p as=13.34p pd=92.58u ps=92.58u  ; the 2 extra units, fixed, so cmg moves both halves alike
xm31 fb bps st vdda sg13_hv_pmos w=23u l=0.5u ad=6.67p as=6.67p pd=46.58u ps=46.58u

* power-down clamps
xm25 gp pdb vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm26 abp pdb vdda vdda sg13_hv_pmos w=1u l=0.4u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm27 gn pd vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm28 abn pd vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm29 out pd vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* estimated wire loads, removed when drawn
cw_out out 0 40f
cw_fb fb 0 20f
cw_dith dith 0 20f
cw_inp inp 0 20f
cw_gp gp 0 10f
cw_gn gn 0 10f
.ends tac_buffer_rise

.subckt tac_buffer_fall vdda vssa in fb fb_amp out dith bp bt bpc bn bnc bf cmg abp abn pd pdb
* input network, a copy of the feedback network
xrin in inp vssa rppd w=2u l=14.73u  ; same R_F || C_F ahead of the gate cancels the C_F/Cp tail
xcin in inp cap_cmim w=126.6u l=126.6u
xdmc inp vdda vdda vdda sg13_hv_pmos w=86.25u l=0.5u ad=25.0125p as=25.0125p pd=173.08u ps=173.08u  ; off copy of the I_c cascode drain
xctr inp vssa cap_cmim w=4.47u l=4.47u  ; 30 fF more, as in the rising half

* input pair and tail
xm0 tail bt vdda vdda sg13_hv_pmos w=100u l=1u ad=29p as=29p pd=200.58u ps=200.58u  ; 9x the bpt diode
xm1 f1 fb_amp tail vdda sg13_hv_pmos w=80u l=0.4u ad=23.2p as=23.2p pd=160.58u ps=160.58u  ; low gm/Id for slew rate
xm2 f2 inp tail vdda sg13_hv_pmos w=80u l=0.4u ad=23.2p as=23.2p pd=160.58u ps=160.58u

* folding sinks and cascodes
xm3 f1 bn vssa vssa sg13_hv_nmos w=26u l=2u ad=7.54p as=7.54p pd=52.58u ps=52.58u  ; 130 uA, 50 uA pair plus 80 uA branch, 4x the bn density for low gm
xm4 f2 bn vssa vssa sg13_hv_nmos w=26u l=2u ad=7.54p as=7.54p pd=52.58u ps=52.58u
xm5 x bnc f1 vssa sg13_hv_nmos w=16u l=0.5u ad=4.64p as=4.64p pd=32.58u ps=32.58u
xm6 gn bnc f2 vssa sg13_hv_nmos w=16u l=0.5u ad=4.64p as=4.64p pd=32.58u ps=32.58u

* wide-swing cascode mirror
xm7 x bpc y1 vdda sg13_hv_pmos w=40u l=0.5u ad=11.6p as=11.6p pd=80.58u ps=80.58u
xm8 gp bpc y2 vdda sg13_hv_pmos w=40u l=0.5u ad=11.6p as=11.6p pd=80.58u ps=80.58u
xm9 y1 x vdda vdda sg13_hv_pmos w=40u l=1u ad=11.6p as=11.6p pd=80.58u ps=80.58u  ; a denser mirror overshoots the reset step
xm10 y2 x vdda vdda sg13_hv_pmos w=40u l=1u ad=11.6p as=11.6p pd=80.58u ps=80.58u

* class-AB control
xm11 gn abp gp vdda sg13_hv_pmos w=16u l=0.5u ad=4.64p as=4.64p pd=32.58u ps=32.58u
xm12 gp abn gn vssa sg13_hv_nmos w=8u l=0.5u ad=2.32p as=2.32p pd=16.58u ps=16.58u

* output stage
xm13 out gp vdda vdda sg13_hv_pmos w=240u l=0.4u ad=69.6p as=69.6p pd=480.58u ps=480.58u  ; 450 uA quiescent keeps the output pole clear of the loop, gain margin 10 dB
xm14 out gn vssa vssa sg13_hv_nmos w=810u l=0.45u ad=234.9p as=234.9p pd=1620.58u ps=1620.58u  ; sinks the shift current, near 0.8 mA
xcc1 ccp y2 cap_cmim w=24.1u l=24.1u  ; 1.2x the rising half's, so the falling half leaves slewing without overshoot
xcc2 ccn f2 cap_cmim w=24.1u l=24.1u
xrc1 out ccp vssa rppd w=2u l=1.5u  ; 200 Ohm, a larger value lowers the gain margin
xrc2 out ccn vssa rppd w=2u l=1.5u

* class-AB bias stacks
xm15 sp1 sp1 vdda vdda sg13_hv_pmos w=5.3u l=0.4u ad=1.537p as=1.537p pd=11.18u ps=11.18u  ; 1/15 of the output pMOS
xm16 abp abp sp1 vdda sg13_hv_pmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xm17 abp bn vssa vssa sg13_hv_nmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm18 sn1 sn1 vssa vssa sg13_hv_nmos w=5.4u l=0.45u ad=1.566p as=1.566p pd=11.38u ps=11.38u  ; 1/50 of the output nMOS
xm19 abn abn sn1 vssa sg13_hv_nmos w=2u l=0.5u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm20 abn bp vdda vdda sg13_hv_pmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u

* feedback network
* The DAC current enters dith and leaves through R_dith alone, so the dither settles at the
* loop's speed. R_dith times Cp of fb is under 0.1 ns, so the input copy leaves it out.
xrf dith fb vssa rppd w=2u l=14.73u  ; 1.94 kOhm, with R_dith the 2.15 kOhm of the shift
xcf dith fb cap_cmim w=126.6u l=126.6u  ; 24 pF, shift noise corner near 3 MHz
xrdith out dith vssa rppd w=2u l=1.3u  ; 204 Ohm, 37.5 mV at the DAC's 184 uA

* shift current sources
xm23 sc cmg vdda vdda sg13_hv_pmos w=345u l=1u ad=100.05p as=100.05p pd=690.58u ps=690.58u  ; 15 units of 23 uA
xm24 fb bpc sc vdda sg13_hv_pmos w=86.25u l=0.5u ad=25.0125p as=25.0125p pd=173.08u ps=173.08u

* power-down clamps
xm25 gp pdb vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm26 abp pdb vdda vdda sg13_hv_pmos w=1u l=0.4u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm27 gn pd vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xm28 abn pd vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xm29 out pd vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* estimated wire loads, removed when drawn
cw_out out 0 40f
cw_fb fb 0 20f
cw_dith dith 0 20f
cw_inp inp 0 20f
cw_gp gp 0 10f
cw_gn gn 0 10f
.ends tac_buffer_fall

.subckt tac_buffer vdda vssa intp intn vcm ib pd pdb outp outn fbp fbp_amp fbn fbn_amp cmc cmc_amp
+ dithp dithn shift_off shift_offb clrb_h
* bias lines
xb0 ib ib vdda vdda sg13_hv_pmos w=20u l=1u ad=5.8p as=5.8p pd=40.58u ps=40.58u  ; 20 uA diode, 1 uA/um
xb1 bn ib vdda vdda sg13_hv_pmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xb2 bn bn vssa vssa sg13_hv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xb3 bnc ib vdda vdda sg13_hv_pmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xb4 bnc bnc vssa vssa sg13_hv_nmos w=0.6u l=2u ad=0.174p as=0.174p pd=1.78u ps=1.78u  ; weak diode leaves 0.45 V across the sinks
xb5 bpc bn vssa vssa sg13_hv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xb6 bpc bpc vdda vdda sg13_hv_pmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; weak diode leaves 0.45 V across the sources
xb7 bpf bn vssa vssa sg13_hv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xb8 bpf bpf vdda vdda sg13_hv_pmos w=5u l=2u ad=1.45p as=1.45p pd=10.58u ps=10.58u  ; folding source diode, 4x the ib density
xb9 bnf ib vdda vdda sg13_hv_pmos w=10u l=1u ad=2.9p as=2.9p pd=20.58u ps=20.58u
xb10 bnf bnf vssa vssa sg13_hv_nmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; folding sink diode, 4x the bn density
xb11 bpt bn vssa vssa sg13_hv_nmos w=4u l=1u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xb12 bpt bpt vdda vdda sg13_hv_pmos w=11.2u l=1u ad=3.248p as=3.248p pd=22.98u ps=22.98u  ; own tail diode keeps the pair's kick off ib and bf, 12% wide trims the tail current

* filtered gate line of the fixed shift current
xrbf ib bf vssa rppd w=4u l=38.5u  ; 2.5 kOhm, its noise passes 14x into the shift below the C_F corner
xcbf bf vdda cap_cmim w=51.6u l=51.6u  ; 4 pF, corner near 16 MHz

* bf filter bypass after wake-up
* The switch shorts rbf for about 570 ns after pd falls, so cbf charges from the ib diode directly.
* Charging cbf through rbf would hold ib and every bias line off their values for over a microsecond.
xd0 pdb dly vssa rppd w=0.5u l=346u  ; 180 kOhm
xd1 dly vssa cap_cmim w=63.2u l=63.2u  ; 6 pF
xd2 dlyn dly vdda vdda sg13_hv_pmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u  ; weak inverter limits the crowbar current on the slow edge
xd3 dlyn dly vssa vssa sg13_hv_nmos w=0.5u l=4u ad=0.145p as=0.145p pd=1.58u ps=1.58u
xd4 byp pdb vdda vdda sg13_hv_pmos w=1u l=0.4u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xd5 byp dlyn vdda vdda sg13_hv_pmos w=1u l=0.4u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xd6 byp pdb dmid vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xd7 dmid dlyn vssa vssa sg13_hv_nmos w=1u l=0.45u ad=0.29p as=0.29p pd=2.58u ps=2.58u
xd8 ib byp bf vdda sg13_hv_pmos w=4u l=0.4u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* two halves
xrise vdda vssa intp fbp fbp_amp drvp dithp bpf bpc bps bn bnc bf cmg abpr abnr pd pdb tac_buffer_rise
xfall vdda vssa intn fbn fbn_amp drvn dithn ib bpt bpc bnf bnc bf cmg abpf abnf pd pdb tac_buffer_fall

* pin filters
* Each half's loop closes at its output stage (drvp, drvn), and the RC beyond it takes the OTA noise
* above the loop off the held result. With the ADC's 2 pF on each pin the pole sits near 110 MHz. No
* DC current flows in the resistors, because the sense network hangs on drvp and drvn.
xrfp drvp outp vssa rppd w=2u l=2.82u  ; 400 Ohm, the most that leaves the held result within 0.03 mV of the unfiltered one 25 ns after stop at ss_3v0_125
xrfn drvn outn vssa rppd w=2u l=2.82u
xcfp outp vssa cap_cmim w=31.6u l=31.6u  ; 1.5 pF, more raises the reset overshoot at ff_3v6_125, which the buffer drives in RESET
xcfn outn vssa cap_cmim w=31.6u l=31.6u

* filter bypass while clr is high
* The weak pull-down lets the switch gates fall over about 10 ns, so most of the channel charge
* returns to the output stage and the pins move by under 0.8 mV. The switches are open about 9 ns
* after clr falls at ss_3v0_125, and their charge on the pins has decayed through the resistors
* long before a strobe.
xsd0 bypass clrb_h vssa vssa sg13_hv_nmos w=1u l=8u ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; long L for the slow fall
xsd1 bypass clrb_h vdda vdda sg13_hv_pmos w=4u l=0.4u ad=1.16p as=1.16p pd=8.58u ps=8.58u
xswp drvp bypass outp vssa sg13_hv_nmos w=10u l=0.45u ad=2.9p as=2.9p pd=20.58u ps=20.58u  ; 150 to 340 Ohm, halves the filter's resistance in RESET
xswn drvn bypass outn vssa sg13_hv_nmos w=10u l=0.45u ad=2.9p as=2.9p pd=20.58u ps=20.58u

* fixed shift removed in calibration
* Pulling the cascode gates of the bf-driven units to vdda leaves the rising half with the 15
* common-mode units of the falling half, so the output is the dither alone about vcm.
xso0 bps shift_off bpc vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u  ; passes bpc, carries only gate charge
xso1 bps shift_offb vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* common-mode sense
xrs1 drvp cms vssa rppd w=1u l=77u  ; 20 kOhm
xrs2 drvn cms vssa rppd w=1u l=77u

* common-mode error amplifier
xe0 et ib vdda vdda sg13_hv_pmos w=20u l=1u ad=5.8p as=5.8p pd=40.58u ps=40.58u  ; 20 uA tail slews cz within 150 ns
xe1 ea cms et vdda sg13_hv_pmos w=5u l=2u ad=1.45p as=1.45p pd=10.58u ps=10.58u  ; low gm keeps the loop near 4 MHz
xe2 cmc vcm et vdda sg13_hv_pmos w=5u l=2u ad=1.45p as=1.45p pd=10.58u ps=10.58u
xe3 ea ea vssa vssa sg13_hv_nmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xe4 cmc ea vssa vssa sg13_hv_nmos w=2u l=2u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xrz cmc cz vssa rppd w=1u l=68u  ; zero on the R_F C_F pole
xcz cz vssa cap_cmim w=44.6u l=44.6u  ; 3 pF

* shift current control
xe5 cmg cmc_amp sdeg vssa sg13_hv_nmos w=40u l=1u ad=11.6p as=11.6p pd=80.58u ps=80.58u  ; 50 uA
xrdeg sdeg vssa vssa rppd w=1u l=15.4u  ; 4 kOhm sets the loop gain
xe6 cmg cmg vdda vdda sg13_hv_pmos w=50u l=1u ad=14.5p as=14.5p pd=100.58u ps=100.58u  ; one 50 uA unit of the shift sources

* power-down clamps
xc0 ib pdb vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xc1 bf pdb vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xc2 bpc pdb vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xc3 cmg pdb vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xc4 bn pd vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xc5 bnc pd vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xc6 cmc pd vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xc7 bpf pdb vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xc8 bnf pd vssa vssa sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xc9 bpt pdb vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* estimated wire loads, removed when drawn
cw_cms cms 0 10f
cw_cmc cmc 0 10f
cw_cmg cmg 0 40f
cw_bps bps 0 20f
cw_outp outp 0 20f
cw_outn outn 0 20f
cw_bypass bypass 0 20f
.ends tac_buffer
