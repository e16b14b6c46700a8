* dithering DAC lines of one code, with the fixed shift in place
* Mid-scale (code 128) unless a deck alters dither_code: dac_t[i] is high while code[7:5] > i,
* dac_b[j] carries bit j.
.param dither_code=128
vdac_t0 dac_t0 0 {vddd * (floor(dither_code / 32) > 0)}
vdac_t1 dac_t1 0 {vddd * (floor(dither_code / 32) > 1)}
vdac_t2 dac_t2 0 {vddd * (floor(dither_code / 32) > 2)}
vdac_t3 dac_t3 0 {vddd * (floor(dither_code / 32) > 3)}
vdac_t4 dac_t4 0 {vddd * (floor(dither_code / 32) > 4)}
vdac_t5 dac_t5 0 {vddd * (floor(dither_code / 32) > 5)}
vdac_t6 dac_t6 0 {vddd * (floor(dither_code / 32) > 6)}
vdac_b0 dac_b0 0 {vddd * (dither_code - 2 * floor(dither_code / 2))}
vdac_b1 dac_b1 0 {vddd * (floor(dither_code / 2) - 2 * floor(dither_code / 4))}
vdac_b2 dac_b2 0 {vddd * (floor(dither_code / 4) - 2 * floor(dither_code / 8))}
vdac_b3 dac_b3 0 {vddd * (floor(dither_code / 8) - 2 * floor(dither_code / 16))}
vdac_b4 dac_b4 0 {vddd * (floor(dither_code / 16) - 2 * floor(dither_code / 32))}
vshift_off shift_off_lv 0 0
