# sinc3: timing constraints (rtl/sinc3.sv). Times in ns.
current_design sinc3

# The modulator's clock, 2.048 MHz. 0.5 ns of setup uncertainty for the period jitter of the
# analog clock source that drives the clock port; none for hold, where one edge launches and
# captures (the tree's skew is in the propagated clock).
set clk_period 488.28125
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# din is the modulator's dout: it changes just after clk falls and is steady through clk's rising
# edge (architecture section 2). Budget: it settles within 30 ns of the falling edge (the
# comparator's decision, its latch and the wire to this block), and changes no earlier than the
# falling edge itself.
set_input_delay -clock clk -clock_fall -max 30.0 [get_ports din]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports din]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports din]

# rst_n is asynchronous by design: the block's two-stage synchroniser takes it, so no delay from
# the port bears on a register's timing. Its input delay is stated only so that every port has one.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports rst_n]

# word and valid go to logic on the same clock (the next decimation stage). Budget: half the period
# for that logic's input paths and setup; for hold, a register at the far end that needs nothing
# beyond this block's own delay (minimum output delay 0).
set_output_delay -clock clk -max [expr {$clk_period / 2.0}] [get_ports {word[*] valid}]
set_output_delay -clock clk -min 0.0 [get_ports {word[*] valid}]
set_load 0.02 [get_ports {word[*] valid}]
