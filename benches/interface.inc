* state machine timing from sources: power-up at 50 ns, boost for 400 ns, clr until 850 ns
vpd pd_lv 0 pwl(0 0 20n {vddd} 50n {vddd} 50.1n 0)
vboost boost_lv 0 pwl(0 0 50n 0 50.1n {vddd} 450n {vddd} 450.1n 0)
varm arm 0 pwl(0 0 855n 0 855.1n {vddd})
vclrwake clr clrpulse pwl(0 0 20n {vddd} 850n {vddd} 850.1n 0)
