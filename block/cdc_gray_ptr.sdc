# ======================================================================
# cdc_gray_ptr.sdc  clocks, port delays and crossing of cdc_gray_ptr
# ======================================================================

# ----------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------
create_clock -name wclk -period 5.0 [get_ports wclk]
create_clock -name rclk -period 7.3 [get_ports rclk]

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------
# 20% of each port's own clock period
set_input_delay  1.00 -clock wclk [get_ports {wrst_n winc}]
set_output_delay 1.00 -clock wclk [get_ports {wfull waddr[*] wq2_rptr[*]}]
set_input_delay  1.46 -clock rclk [get_ports {rrst_n rinc}]
set_output_delay 1.46 -clock rclk [get_ports {rempty raddr[*] rq2_wptr[*] rq2_wfull}]

set_load 0.005 [all_outputs]

# ----------------------------------------------------------------------
# Crossing
# ----------------------------------------------------------------------
# The two clocks are unrelated. set_clock_groups -asynchronous is not used
# because it would also drop the max-delay bound below.
#
# 2.0 ns bounds the skew across each Gray pointer bus. Every bit reaches
# its first synchroniser stage within 2.0 ns of its source edge, well under
# one source period, so the first stages never see two pointer steps in
# flight at once.
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks wclk] -to [get_clocks rclk]
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks rclk] -to [get_clocks wclk]

# hold has no meaning between unrelated clocks
set_false_path -hold -from [get_clocks wclk] -to [get_clocks rclk]
set_false_path -hold -from [get_clocks rclk] -to [get_clocks wclk]
