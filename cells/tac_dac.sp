* tac_dac dithering DAC

* 1.2 V to 3.3 V shifter for a line that changes once per conversion
* A ratioed stage with no latch: the input nMOS overpowers an always-on pMOS load. It draws
* the load current only while its line is high, and the shared foot is open in power-down,
* where the load holds outb high.
.subckt tac_dac_shift in out outb foot vdda vss wn=2u wl=0.3u
xmin outb in foot vss sg13_hv_nmos w={wn} l=0.45u ad={wn*0.29u} as={wn*0.29u} pd={2*(wn+0.29u)} ps={2*(wn+0.29u)}
xmld outb vss vdda vdda sg13_hv_pmos w={wl} l=10u ad={wl*0.29u} as={wl*0.29u} pd={2*(wl+0.29u)} ps={2*(wl+0.29u)}
xinn out outb vss vss sg13_hv_nmos w=2u l=0.45u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xinp out outb vdda vdda sg13_hv_pmos w=1u l=0.4u ad=0.29p as=0.29p pd=2.58u ps=2.58u      ; low threshold shortens the gap while outb rises
.ends tac_dac_shift

* one cascoded current unit and its switch pair
* on high steers the unit to dithn, which lowers outn and raises outp - outn.
.subckt tac_dac_unit vdda bg bc on onb dithp dithn ws=0.5u w=1u wc=1u
xsrc s bg vdda vdda sg13_hv_pmos w={w} l=5u ad={w*0.29u} as={w*0.29u} pd={2*(w+0.29u)} ps={2*(w+0.29u)}
xcas c bc s vdda sg13_hv_pmos w={wc} l=1u ad={wc*0.29u} as={wc*0.29u} pd={2*(wc+0.29u)} ps={2*(wc+0.29u)}
xswn dithn onb c vdda sg13_hv_pmos w={ws} l=0.4u ad={ws*0.29u} as={ws*0.29u} pd={2*(ws+0.29u)} ps={2*(ws+0.29u)}
xswp dithp on c vdda sg13_hv_pmos w={ws} l=0.4u ad={ws*0.29u} as={ws*0.29u} pd={2*(ws+0.29u)} ps={2*(ws+0.29u)}
.ends tac_dac_unit

.subckt tac_dac vdda vssa ib pd pdb dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 shift_off_lv dithp dithn shift_off shift_offb

* unit bias from the mirror's 20 uA sink
* The branch copies a unit with its cascode, and the resistor sets the source devices' drain
* headroom, as in the mirror's pMOS reference.
xbsrc bs bg vdda vdda sg13_hv_pmos w=30u l=5u ad=8.7p as=8.7p pd=60.58u ps=60.58u          ; 20 uA, 27.6 LSB units with the edge excess
xbcas bg ib bs vdda sg13_hv_pmos w=27.6u l=1u ad=8.004p as=8.004p pd=55.78u ps=55.78u      ; same current density as the unit cascodes
xbres bg ib vssa rppd w=1u l=77u b=0                                                        ; 20 kohm, 0.4 V keeps the 5 um sources saturated at ss -40 C

* gate-line filter
* The bias diode's noise reaches every unit alike, which cancels at mid-scale but not at the
* ends of the range. The units' own gate capacitance, about 6 pF, is the filter capacitor.
xbflt bg bgf vssa rppd w=1u l=77u b=0                                                       ; 20 kohm, corner near 1.3 MHz

* code shifters
* A unit's line sinks 66 uA at 1.08 V, ss -40 C, against a load of 3 to 5 uA, and outb rises
* in about 10 ns. Only the split of a constant current between dithp and dithn hangs on outb.
xfoot foot pdb vssa vssa sg13_hv_nmos w=4u l=0.45u ad=1.16p as=1.16p pd=8.58u ps=8.58u      ; shared by the 13 shifters, open in power-down
xlt0 dac_t0 t0 t0b foot vdda vssa tac_dac_shift
xlt1 dac_t1 t1 t1b foot vdda vssa tac_dac_shift
xlt2 dac_t2 t2 t2b foot vdda vssa tac_dac_shift
xlt3 dac_t3 t3 t3b foot vdda vssa tac_dac_shift
xlt4 dac_t4 t4 t4b foot vdda vssa tac_dac_shift
xlt5 dac_t5 t5 t5b foot vdda vssa tac_dac_shift
xlt6 dac_t6 t6 t6b foot vdda vssa tac_dac_shift
xlb0 dac_b0 b0 b0b foot vdda vssa tac_dac_shift
xlb1 dac_b1 b1 b1b foot vdda vssa tac_dac_shift
xlb2 dac_b2 b2 b2b foot vdda vssa tac_dac_shift
xlb3 dac_b3 b3 b3b foot vdda vssa tac_dac_shift
xlb4 dac_b4 b4 b4b foot vdda vssa tac_dac_shift

* thermometer units, 32 LSB each
* A unit's width is k times the LSB's plus (k - 1) times 0.09 um, because every pMOS of this
* length carries an edge excess worth 0.09 um of width at tt. Plain k-times widths leave the
* 127 to 128 step 0.4 LSB long.
xut0 vdda bgf ib t0 t0b dithp dithn tac_dac_unit w=34.79u wc=32u ws=4u
xut1 vdda bgf ib t1 t1b dithp dithn tac_dac_unit w=34.79u wc=32u ws=4u
xut2 vdda bgf ib t2 t2b dithp dithn tac_dac_unit w=34.79u wc=32u ws=4u
xut3 vdda bgf ib t3 t3b dithp dithn tac_dac_unit w=34.79u wc=32u ws=4u
xut4 vdda bgf ib t4 t4b dithp dithn tac_dac_unit w=34.79u wc=32u ws=4u
xut5 vdda bgf ib t5 t5b dithp dithn tac_dac_unit w=34.79u wc=32u ws=4u
xut6 vdda bgf ib t6 t6b dithp dithn tac_dac_unit w=34.79u wc=32u ws=4u

* binary units
xub4 vdda bgf ib b4 b4b dithp dithn tac_dac_unit w=17.35u wc=16u ws=2u
xub3 vdda bgf ib b3 b3b dithp dithn tac_dac_unit w=8.63u wc=8u ws=1u
xub2 vdda bgf ib b2 b2b dithp dithn tac_dac_unit w=4.27u wc=4u ws=0.5u
xub1 vdda bgf ib b1 b1b dithp dithn tac_dac_unit w=2.09u wc=2u ws=0.5u
xub0 vdda bgf ib b0 b0b dithp dithn tac_dac_unit w=1u wc=1u ws=0.5u                         ; LSB, 0.72 uA, 5 um2 holds its mismatch near 1%

* calibration shifter for the buffer's fixed shift
* shift_offb turns 0.62 mA of shift on and off, so its load is ten times a code shifter's. With the
* code shifters' few uA the node sits near the solver's gmin, the shift switches inside gmin
* stepping, and the operating point fails. Its line is high only in calibration.
xloff shift_off_lv shift_off shift_offb foot vdda vssa tac_dac_shift wn=20u wl=3u   ; 30 to 47 uA of load

* power-down clamps
xpd_bgf bgf pdb vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpd_ib ib pdb vdda vdda sg13_hv_pmos w=2u l=0.4u ad=0.58p as=0.58p pd=4.58u ps=4.58u

* estimated wire loads, removed when drawn
cw_bgf bgf 0 40f
cw_ib ib 0 40f
cw_dithp dithp 0 30f
cw_dithn dithn 0 30f
cw_shift_off shift_off 0 20f
cw_shift_offb shift_offb 0 20f
.ends tac_dac
