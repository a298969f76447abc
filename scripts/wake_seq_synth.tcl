# Synthesis of wake_seq to sky130_fd_sc_hd, run as: yosys -c scripts/wake_seq_synth.tcl
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/wake_seq

# Read
read_liberty -lib $liberty
read_slang rtl/wake_clock_gate.sv rtl/wake_seq.sv --top wake_seq

# Synthesise and map
synth -top wake_seq -flatten
# The lpflow cells are for power-domain crossings and stay out of plain logic.
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
# dfflibmap gives every flop its own inverter on RESET_B, and opt merges them.
opt
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
opt_clean -purge

# A subcircuit cannot have two ports on one net, so any port-to-port assign
# gets a buffer.
insbuf -buf sky130_fd_sc_hd__buf_1 A X o:*

# Checks
check -assert
select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_1
select -assert-none t:$*

# Output drivers
# pre switches the state capacitors, so a glitch from decode logic would
# disturb them. Every output must be a flop's Q, or one inverter or buffer of it.
set flops t:sky130_fd_sc_hd__df*
set single {t:sky130_fd_sc_hd__*inv_* t:sky130_fd_sc_hd__*buf_* %u}
foreach port {pre pre_b ready} {
    select -assert-count 1 o:$port %ci1:+\[Q,Q_N,X,Y\] t:* %i
    select -assert-count 1 o:$port %ci1:+\[Q,Q_N\] $flops %i \
        o:$port %ci1:+\[X,Y\] {*}$single %i %ci1:+\[A\] %ci1:+\[Q,Q_N\] $flops %i %u
}
stat -liberty $liberty

# Write
file mkdir $out_dir
write_verilog -noattr -noexpr $out_dir/wake_seq.v
