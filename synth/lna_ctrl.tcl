# ----------------------------------------------------------------------------
# lna_ctrl.tcl : synthesis of lna_ctrl to sky130_fd_sc_hd
# ----------------------------------------------------------------------------

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set netlist build/rtl/lna_ctrl.v

# Elaborate
yosys read_slang rtl/lna_ctrl.sv
yosys hierarchy -check -top lna_ctrl
yosys synth -top lna_ctrl -flatten

# Map to cells
# Low-power, probe and physical-only cells carry extra supply pins or no
# function, so they are kept out of the mapping.
# Drive 1 is kept out as well. Each output runs across the macro to switch
# gates (up to 50 fF with wire), and at drive 1 the nor2b and buf rising
# edges take 1.7 to 2.8 ns at ss_cold against a 1 ns target.
yosys read_liberty -lib $liberty
yosys abc -liberty $liberty \
    -dont_use sky130_fd_sc_hd__lpflow_* \
    -dont_use sky130_fd_sc_hd__probe_* \
    -dont_use sky130_fd_sc_hd__tap* \
    -dont_use sky130_fd_sc_hd__fill* \
    -dont_use sky130_fd_sc_hd__decap* \
    -dont_use sky130_fd_sc_hd__*_1
yosys hilomap -singleton \
    -hicell sky130_fd_sc_hd__conb_1 HI \
    -locell sky130_fd_sc_hd__conb_1 LO

# A port driven straight from another port (en_b from pd) has no cell of
# its own, so a buffer is inserted to give every output a real driver. It
# is a buf_4 because en_b gates every branch switch of the bias (about
# 45 um2 of gate), where a buf_2 rises in 1.1 ns at ss_cold.
yosys opt_clean -purge
yosys insbuf -buf sky130_fd_sc_hd__buf_4 A X
yosys opt_clean -purge

# Check and write
yosys check -assert -noinit
yosys stat -liberty $liberty
yosys write_verilog -noattr -noexpr -nohex -nodec $netlist
