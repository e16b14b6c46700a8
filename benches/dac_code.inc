* dithering DAC lines for each step of the sequence on node step
* Steps 0 to 12 raise one line at a time from code 0 to code 255 (0, 1, 3, 7, 15, 31, 63, 95,
* 127, 159, 191, 223, 255), so that each step adds one unit. Steps 13 and 14 are codes 128 and
* 170, which check the sum of the units. Steps 15 and 16 are codes 0 and 255 with shift_off_lv
* high. Each line reaches the macro through 1 kOhm with 50 fF, a 50 ps edge.
.param dac_line_r=1k dac_line_c=50f

* decoded lines
bdac_t0 line_t0 0 v = {vddd} * pwl(v(step), -0.25,0, 0.25,0, 0.75,0, 1.25,0, 1.75,0, 2.25,0, 2.75,0, 3.25,0, 3.75,0, 4.25,0, 4.75,0, 5.25,0, 5.75,1, 6.25,1, 6.75,1, 7.25,1, 7.75,1, 8.25,1, 8.75,1, 9.25,1, 9.75,1, 10.25,1, 10.75,1, 11.25,1, 11.75,1, 12.25,1, 12.75,1, 13.25,1, 13.75,1, 14.25,1, 14.75,0, 15.25,0, 15.75,1, 16.25,1)
bdac_t1 line_t1 0 v = {vddd} * pwl(v(step), -0.25,0, 0.25,0, 0.75,0, 1.25,0, 1.75,0, 2.25,0, 2.75,0, 3.25,0, 3.75,0, 4.25,0, 4.75,0, 5.25,0, 5.75,0, 6.25,0, 6.75,1, 7.25,1, 7.75,1, 8.25,1, 8.75,1, 9.25,1, 9.75,1, 10.25,1, 10.75,1, 11.25,1, 11.75,1, 12.25,1, 12.75,1, 13.25,1, 13.75,1, 14.25,1, 14.75,0, 15.25,0, 15.75,1, 16.25,1)
bdac_t2 line_t2 0 v = {vddd} * pwl(v(step), -0.25,0, 0.25,0, 0.75,0, 1.25,0, 1.75,0, 2.25,0, 2.75,0, 3.25,0, 3.75,0, 4.25,0, 4.75,0, 5.25,0, 5.75,0, 6.25,0, 6.75,0, 7.25,0, 7.75,1, 8.25,1, 8.75,1, 9.25,1, 9.75,1, 10.25,1, 10.75,1, 11.25,1, 11.75,1, 12.25,1, 12.75,1, 13.25,1, 13.75,1, 14.25,1, 14.75,0, 15.25,0, 15.75,1, 16.25,1)
bdac_t3 line_t3 0 v = {vddd} * pwl(v(step), -0.25,0, 0.25,0, 0.75,0, 1.25,0, 1.75,0, 2.25,0, 2.75,0, 3.25,0, 3.75,0, 4.25,0, 4.75,0, 5.25,0, 5.75,0, 6.25,0, 6.75,0, 7.25,0, 7.75,0, 8.25,0, 8.75,1, 9.25,1, 9.75,1, 10.25,1, 10.75,1, 11.25,1, 11.75,1, 12.25,1, 12.75,1, 13.25,1, 13.75,1, 14.25,1, 14.75,0, 15.25,0, 15.75,1, 16.25,1)
bdac_t4 line_t4 0 v = {vddd} * pwl(v(step), -0.25,0, 0.25,0, 0.75,0, 1.25,0, 1.75,0, 2.25,0, 2.75,0, 3.25,0, 3.75,0, 4.25,0, 4.75,0, 5.25,0, 5.75,0, 6.25,0, 6.75,0, 7.25,0, 7.75,0, 8.25,0, 8.75,0, 9.25,0, 9.75,1, 10.25,1, 10.75,1, 11.25,1, 11.75,1, 12.25,1, 12.75,0, 13.25,0, 13.75,1, 14.25,1, 14.75,0, 15.25,0, 15.75,1, 16.25,1)
bdac_t5 line_t5 0 v = {vddd} * pwl(v(step), -0.25,0, 0.25,0, 0.75,0, 1.25,0, 1.75,0, 2.25,0, 2.75,0, 3.25,0, 3.75,0, 4.25,0, 4.75,0, 5.25,0, 5.75,0, 6.25,0, 6.75,0, 7.25,0, 7.75,0, 8.25,0, 8.75,0, 9.25,0, 9.75,0, 10.25,0, 10.75,1, 11.25,1, 11.75,1, 12.25,1, 12.75,0, 13.25,0, 13.75,0, 14.25,0, 14.75,0, 15.25,0, 15.75,1, 16.25,1)
bdac_t6 line_t6 0 v = {vddd} * pwl(v(step), -0.25,0, 0.25,0, 0.75,0, 1.25,0, 1.75,0, 2.25,0, 2.75,0, 3.25,0, 3.75,0, 4.25,0, 4.75,0, 5.25,0, 5.75,0, 6.25,0, 6.75,0, 7.25,0, 7.75,0, 8.25,0, 8.75,0, 9.25,0, 9.75,0, 10.25,0, 10.75,0, 11.25,0, 11.75,1, 12.25,1, 12.75,0, 13.25,0, 13.75,0, 14.25,0, 14.75,0, 15.25,0, 15.75,1, 16.25,1)
bdac_b0 line_b0 0 v = {vddd} * pwl(v(step), -0.25,0, 0.25,0, 0.75,1, 1.25,1, 1.75,1, 2.25,1, 2.75,1, 3.25,1, 3.75,1, 4.25,1, 4.75,1, 5.25,1, 5.75,1, 6.25,1, 6.75,1, 7.25,1, 7.75,1, 8.25,1, 8.75,1, 9.25,1, 9.75,1, 10.25,1, 10.75,1, 11.25,1, 11.75,1, 12.25,1, 12.75,0, 13.25,0, 13.75,0, 14.25,0, 14.75,0, 15.25,0, 15.75,1, 16.25,1)
bdac_b1 line_b1 0 v = {vddd} * pwl(v(step), -0.25,0, 0.25,0, 0.75,0, 1.25,0, 1.75,1, 2.25,1, 2.75,1, 3.25,1, 3.75,1, 4.25,1, 4.75,1, 5.25,1, 5.75,1, 6.25,1, 6.75,1, 7.25,1, 7.75,1, 8.25,1, 8.75,1, 9.25,1, 9.75,1, 10.25,1, 10.75,1, 11.25,1, 11.75,1, 12.25,1, 12.75,0, 13.25,0, 13.75,1, 14.25,1, 14.75,0, 15.25,0, 15.75,1, 16.25,1)
bdac_b2 line_b2 0 v = {vddd} * pwl(v(step), -0.25,0, 0.25,0, 0.75,0, 1.25,0, 1.75,0, 2.25,0, 2.75,1, 3.25,1, 3.75,1, 4.25,1, 4.75,1, 5.25,1, 5.75,1, 6.25,1, 6.75,1, 7.25,1, 7.75,1, 8.25,1, 8.75,1, 9.25,1, 9.75,1, 10.25,1, 10.75,1, 11.25,1, 11.75,1, 12.25,1, 12.75,0, 13.25,0, 13.75,0, 14.25,0, 14.75,0, 15.25,0, 15.75,1, 16.25,1)
bdac_b3 line_b3 0 v = {vddd} * pwl(v(step), -0.25,0, 0.25,0, 0.75,0, 1.25,0, 1.75,0, 2.25,0, 2.75,0, 3.25,0, 3.75,1, 4.25,1, 4.75,1, 5.25,1, 5.75,1, 6.25,1, 6.75,1, 7.25,1, 7.75,1, 8.25,1, 8.75,1, 9.25,1, 9.75,1, 10.25,1, 10.75,1, 11.25,1, 11.75,1, 12.25,1, 12.75,0, 13.25,0, 13.75,1, 14.25,1, 14.75,0, 15.25,0, 15.75,1, 16.25,1)
bdac_b4 line_b4 0 v = {vddd} * pwl(v(step), -0.25,0, 0.25,0, 0.75,0, 1.25,0, 1.75,0, 2.25,0, 2.75,0, 3.25,0, 3.75,0, 4.25,0, 4.75,1, 5.25,1, 5.75,1, 6.25,1, 6.75,1, 7.25,1, 7.75,1, 8.25,1, 8.75,1, 9.25,1, 9.75,1, 10.25,1, 10.75,1, 11.25,1, 11.75,1, 12.25,1, 12.75,0, 13.25,0, 13.75,0, 14.25,0, 14.75,0, 15.25,0, 15.75,1, 16.25,1)
bshift line_off 0 v = {vddd} * pwl(v(step), -0.25,0, 0.25,0, 0.75,0, 1.25,0, 1.75,0, 2.25,0, 2.75,0, 3.25,0, 3.75,0, 4.25,0, 4.75,0, 5.25,0, 5.75,0, 6.25,0, 6.75,0, 7.25,0, 7.75,0, 8.25,0, 8.75,0, 9.25,0, 9.75,0, 10.25,0, 10.75,0, 11.25,0, 11.75,0, 12.25,0, 12.75,0, 13.25,0, 13.75,0, 14.25,0, 14.75,1, 15.25,1, 15.75,1, 16.25,1)

* source impedance and edges
rdac_t0 line_t0 dac_t0 {dac_line_r}
rdac_t1 line_t1 dac_t1 {dac_line_r}
rdac_t2 line_t2 dac_t2 {dac_line_r}
rdac_t3 line_t3 dac_t3 {dac_line_r}
rdac_t4 line_t4 dac_t4 {dac_line_r}
rdac_t5 line_t5 dac_t5 {dac_line_r}
rdac_t6 line_t6 dac_t6 {dac_line_r}
rdac_b0 line_b0 dac_b0 {dac_line_r}
rdac_b1 line_b1 dac_b1 {dac_line_r}
rdac_b2 line_b2 dac_b2 {dac_line_r}
rdac_b3 line_b3 dac_b3 {dac_line_r}
rdac_b4 line_b4 dac_b4 {dac_line_r}
rshift line_off shift_off_lv {dac_line_r}
cdac_t0 dac_t0 0 {dac_line_c}
cdac_t1 dac_t1 0 {dac_line_c}
cdac_t2 dac_t2 0 {dac_line_c}
cdac_t3 dac_t3 0 {dac_line_c}
cdac_t4 dac_t4 0 {dac_line_c}
cdac_t5 dac_t5 0 {dac_line_c}
cdac_t6 dac_t6 0 {dac_line_c}
cdac_b0 dac_b0 0 {dac_line_c}
cdac_b1 dac_b1 0 {dac_line_c}
cdac_b2 dac_b2 0 {dac_line_c}
cdac_b3 dac_b3 0 {dac_line_c}
cdac_b4 dac_b4 0 {dac_line_c}
cshift shift_off_lv 0 {dac_line_c}
