current_design apamir_ctrl

# DRIVERS
# EN and the test pins come from the chip's logic. TDONE and TEMPTY come from
# the timer's own small inverters (0.3 um nMOS), slower than a kit buffer.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {EN TM_OFS TM_ITAIL}]
set_input_transition 0.5 [get_ports {TDONE TEMPTY}]

# LOADS
# Gate capacitance of the devices that each output drives, from the kit's
# models at tt with the device on, plus the 5 fF of wire that
# ip/apamir_amp.spice puts on each control net
set_load 0.007 [get_ports ON]                ;# PB pull-up, 1/0.13 um pMOS
set_load 0.015 [get_ports ENB]               ;# timer discharge and reset, VQN and VQP clamps, B clamp
set_load 0.055 [get_ports QSET]              ;# two 1/2 um set nMOS, two set gate line switches
set_load 0.007 [get_ports QSETB]             ;# two set gate line switches
set_load 0.007 [get_ports {NON TON ION}]     ;# switch nMOS, 1/0.13 um
set_load 0.016 [get_ports {NONB TONB IONB}]  ;# switch pMOS, 2/0.5 um

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EVERY INPUT TO EVERY OUTPUT
# EN low must reach the timer's discharge within 10 ns. The discharge takes
# about 35 ns more at ss_cold (five time constants), so the timer capacitor is
# empty within 50 ns of EN falling. The other paths share the same bound.
set_max_delay 10 -from [all_inputs] -to [all_outputs]

# BREAK BEFORE MAKE
# A switch opens through the direct path from TM_OFS and closes only through
# the two delay cells. Every direct path must end before bbm_ns and every
# delayed one must end after it, at both corners, so tg n and tg t never
# conduct together. 0.45 ns lies between the direct paths' latest arrival
# (slow corner) and the delayed paths' earliest (fast corner).
set bbm_ns 0.45
set switches [get_ports {NON NONB TON TONB}]
set delayed [get_pins u_bbm_dly1/X]
set_max_delay $bbm_ns -from [get_ports TM_OFS] -to $switches
set_max_delay 10 -from [get_ports TM_OFS] -through $delayed -to $switches
set_min_delay $bbm_ns -from [get_ports TM_OFS] -through $delayed -to $switches
