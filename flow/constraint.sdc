current_design pesclk_ctrl

# CLOCKS, PS
# fb is fastest with the divider at 8 and the ring at the top of band 31. The osc bench
# gives 10.5 GHz there at ff (band_high, doubled-wire view), so fb reaches 1.31 GHz.
set reference_period 4000
set fb_period 762

create_clock -name clk -period $reference_period [get_ports clk]
create_clock -name fb -period $fb_period [get_ports fb]

# GRAY CROSSING
# A set_max_delay without clock latency (OpenSTA's form of -datapath_only) holds each
# Gray bit to one fb period on its way to gray_sync1. Clock groups would leave the bits
# untimed, and a skew above one fb period could show two bits changing in one sample.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb] -to [get_clocks clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks clk]

# The reference domain's reset clears the fb counter at once and is released through
# the counter's own synchroniser, so its recovery against fb is not timed.
set_false_path -from [get_clocks clk] -to [get_clocks fb]

# PORTS
set io_delay [expr {0.2 * $reference_period}]
set_input_delay $io_delay -clock clk [get_ports {addr[*] wdata[*] we}]
set_output_delay $io_delay -clock clk [all_outputs]
set_false_path -from [get_ports rst_n]
