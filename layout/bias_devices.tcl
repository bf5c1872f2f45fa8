source layout/devices.tcl

# mirror units and dummies, core units and dummies
device bias_mirror sky130_fd_pr__pfet_01v8_lvt w 2 l 2 nf 1 guard 0
device bias_core sky130_fd_pr__nfet_01v8 w 4 l 2 nf 1 guard 0

# vbn diode, three 1 um fingers as in a tail unit
device bias_ref sky130_fd_pr__nfet_01v8 w 1 l 1 nf 3 guard 0

# start-up and power-down
device bias_pullup sky130_fd_pr__pfet_01v8 w 0.42 l 20 nf 1 guard 0
device bias_sense sky130_fd_pr__nfet_01v8 w 1 l 1 nf 1 guard 0
device bias_enable sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 guard 0
device bias_off_n sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0
device bias_off_p sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0
device bias_inv_n sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0
device bias_inv_p sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 guard 0

# core resistor segments and divider segments
device bias_core_res sky130_fd_pr__res_high_po_1p41 w 1.41 l 35 guard 0
device bias_divider_res sky130_fd_pr__res_high_po_0p35 w 0.35 l 62 guard 0

# vcm decoupling unit
device bias_cap sky130_fd_pr__cap_mim_m3_1 w 20 l 20

# tap pieces, laid end to end along the tap rows
tap_pieces bias

write_devices bias
quit -noprompt
