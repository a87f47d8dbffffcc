# Pins facing the macro's digital pins below and the analog blocks above
set_io_pin_constraint -region bottom:* -pin_names {clk pd tm[1] tm[0] ready}
set_io_pin_constraint -region top:* -pin_names {chop sel_inp sel_vref sel_tap div_en amp_hold bias_ok}
