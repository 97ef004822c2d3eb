# switch controls face the drivers on the top edge, the rest enter from below
set_io_pin_constraint -pin_names {sw[*]} -region top:*
set_io_pin_constraint -pin_names {clk rst_n trim dec_th1 dec_mid dec_th2 code[*] done} -region bottom:*
