* dithering DAC held at mid-scale (code 128) with the fixed shift in place
vdac_t0 dac_t0 0 {vddd}
vdac_t1 dac_t1 0 {vddd}
vdac_t2 dac_t2 0 {vddd}
vdac_t3 dac_t3 0 {vddd}
vdac_t4 dac_t4 0 0
vdac_t5 dac_t5 0 0
vdac_t6 dac_t6 0 0
vdac_b0 dac_b0 0 0
vdac_b1 dac_b1 0 0
vdac_b2 dac_b2 0 0
vdac_b3 dac_b3 0 0
vdac_b4 dac_b4 0 0
vshift_off shift_off_lv 0 0
