# ======================================================================
# register_worst.sdc  register paths below the reset checks
# ======================================================================

# ----------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------
create_clock -name wclk -period 2.0 [get_ports wclk]
create_clock -name rclk -period 3.0 [get_ports rclk]

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------
set_input_delay 0.20 -clock wclk [get_ports wd]
set_input_delay 0.40 -clock wclk [get_ports wrst_n]
set_input_delay 0.20 -clock rclk [get_ports rd]
set_input_delay 0.40 -clock rclk [get_ports rrst_n]

# ----------------------------------------------------------------------
# Crossing
# ----------------------------------------------------------------------
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks wclk] -to [get_clocks rclk]
set_max_delay 2.0 -ignore_clock_latency -from [get_clocks rclk] -to [get_clocks wclk]
set_false_path -hold -from [get_clocks wclk] -to [get_clocks rclk]
set_false_path -hold -from [get_clocks rclk] -to [get_clocks wclk]
