yosys -import

# CELLS AS THEIR LIBERTY FUNCTIONS
yosys read_liberty -ignore_miss_func $::env(CTRL_LIBERTY)

# GOLD: THE FLOW'S NETLIST, GATE: THE SPICE
yosys read_verilog $::env(CTRL_GOLD)
yosys rename $::env(CTRL_MODULE) gold
yosys read_verilog $::env(CTRL_GATE)
yosys rename $::env(CTRL_MODULE) gate
yosys flatten gold gate

# PROOF
# Nets of one name in both (the ports) are matched, which cuts the enable
# latch's loop at ON.
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys opt_clean
yosys equiv_simple
yosys equiv_induct
yosys equiv_status -assert
