# PINS
# Every pin on the bottom edge, where the macro top's routing channel meets them.
set_io_pin_constraint -region bottom:* -pin_names {cpol polarity pd clk flag_raw flag}
