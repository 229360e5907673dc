current_design emmpipe_correct

create_clock -name clk -period 40 [get_ports clk]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# 10 fF, in the Liberty's unit of pF
set_load 0.01 [all_outputs]

# port delays from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# s1 and s3 change after the rise of clk, s2 and f after its fall
set rising [get_ports {s1[*] s3[*] rst_n}]
set falling [get_ports {s2[*] f[*]}]
set_input_delay {*}$outside -max 5 $rising
set_input_delay {*}$outside -min 0.3 $rising
set_input_delay {*}$outside -clock_fall -max 5 $falling
set_input_delay {*}$outside -clock_fall -min 0.3 $falling

set_output_delay {*}$outside -max 10 [get_ports {code[*]}]
set_output_delay {*}$outside -min 0 [get_ports {code[*]}]
