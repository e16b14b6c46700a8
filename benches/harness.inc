* reference and ADC load
iiref refsup iref 20u
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 1k
coutp outp 0 2p
coutn outn 0 2p

* macro
xtac vdda 0 vddd 0 start_p start_n stop_p stop_n iref vcm outp outn
+ arm clr pd_lv boost_lv started stopped ovr_lv
+ dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6 dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 shift_off_lv tac_top

* one input pulse, 200 mV on each pin, 100 ps 10-90 % edges
.subckt bench_edge pin nin pout nout at=1u width=3n
vp pout pin pulse(0 0.2 {at} 125p 125p {width} 1)
vn nin nout pulse(0 0.2 {at} 125p 125p {width} 1)
.ends bench_edge

* input idle levels and 50 ohm source resistance
vstartp0 startp0 0 1.1
vstartn0 startn0 0 1.3
vstopp0 stopp0 0 1.1
vstopn0 stopn0 0 1.3
rstartp startp start_p 50
rstartn startn start_n 50
rstopp stopp stop_p 50
rstopn stopn stop_n 50
