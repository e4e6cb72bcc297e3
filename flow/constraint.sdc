# ------------------------------------------------------------------------------
# constraint.sdc: virtual clock, port budgets and loads of wake_ctrl
# ------------------------------------------------------------------------------

current_design wake_ctrl

# ---- virtual clock ----
# The logic has no clock. A 5 ns virtual clock times every port-to-port path,
# and the budgets below leave each path 3 ns for an EN, AMP_OK or BIAS_OK
# edge.
set period       5.0
set input_delay  1.0
set output_delay 1.0
create_clock -name virtual -period $period

# ---- derate ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- inputs ----
# EN comes from a buf_2 in the radio, AMP_OK from the detector's nor3_1 and
# BIAS_OK from the bias block's nor2_1.
set_input_delay  $input_delay -clock virtual [get_ports {EN AMP_OK BIAS_OK}]
set_driving_cell -lib_cell sg13g2_buf_2  -pin X [get_ports EN]
set_driving_cell -lib_cell sg13g2_nor3_1 -pin Y [get_ports AMP_OK]
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y [get_ports BIAS_OK]

# ---- outputs ----
set_output_delay $output_delay -clock virtual [all_outputs]

# Gate width of the switches on each net at 2 fF per um (the kit's inv_1 reads
# 1.5 fF per um at l = 0.13 um), plus 5 fF of wire. BIAS_EN carries the 120 um
# tail enable switch; DET_EN_B also drives the detector's nor3_1, and
# BIAS_EN_B the bias flag's nor2_1 (3 fF, its B pin in the kit Liberty).
set_load 0.260 [get_ports BIAS_EN]
set_load 0.044 [get_ports BIAS_EN_B]
set_load 0.069 [get_ports PRE]
set_load 0.037 [get_ports PRE_B]
set_load 0.019 [get_ports DET_EN]
set_load 0.034 [get_ports DET_EN_B]
set_load 0.010 [get_ports READY]
