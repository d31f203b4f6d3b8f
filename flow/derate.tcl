# On-chip variation derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "drowsy_ctrl derate: early 0.95 late 1.05"
