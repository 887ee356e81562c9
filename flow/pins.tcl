# Hub words come in on the left and leave on the right. The clock, the comparator's decision and
# the modulator reset face the analog blocks below.
set_io_pin_constraint -region left:* -pin_names {rst_n start offset[*] gain[*]}
set_io_pin_constraint -region right:* -pin_names {result[*] done busy advance}
set_io_pin_constraint -region bottom:* -pin_names {clk bit_in mod_rst}
