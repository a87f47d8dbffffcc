# Pins facing the pad ring on the left, pins facing the amplifier on the right
set_io_pin_constraint -region left:* -pin_names {clk pd tm[1] tm[0] ready}
set_io_pin_constraint -region right:* -pin_names {bias_ok chop sel_inp sel_vref sel_tap div_en amp_hold}
