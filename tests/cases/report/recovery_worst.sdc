# ======================================================================
# recovery_worst.sdc  reset recovery below the register paths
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
set_input_delay 2.10 -clock wclk [get_ports wrst_n]
set_input_delay 0.20 -clock rclk [get_ports rd]
set_input_delay 3.10 -clock rclk [get_ports rrst_n]

# ----------------------------------------------------------------------
# Crossing
# ----------------------------------------------------------------------
set_max_delay 0.6 -ignore_clock_latency -from [get_clocks wclk] -to [get_clocks rclk]
set_max_delay 0.6 -ignore_clock_latency -from [get_clocks rclk] -to [get_clocks wclk]
set_max_delay 1.5 -ignore_clock_latency -from [get_clocks wclk] -to [get_pins rsync_late/D]
set_max_delay 1.5 -ignore_clock_latency -from [get_clocks rclk] -to [get_pins wsync_late/D]
set_false_path -hold -from [get_clocks wclk] -to [get_clocks rclk]
set_false_path -hold -from [get_clocks rclk] -to [get_clocks wclk]

# ----------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------
# A group of its own puts the late synchronisers' paths ahead of every
# other group, although they are not the worst.
group_path -name sync_late -to [get_pins {wsync_late/D rsync_late/D}]
