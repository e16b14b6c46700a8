* supplies ramp up in 20 ns, so that runs start from zero without an operating point
vvdda vdda 0 pwl(0 0 20n {vdd})
vvddd vddd 0 pwl(0 0 20n {vddd})
vrefsup refsup 0 pwl(0 0 20n {vdd})

