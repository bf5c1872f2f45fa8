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
load bias_ptap -silent
box values 0 0 1um 0.17um
sky130::subconn_draw
lappend names bias_ptap

load bias_ntap -silent
box values 0 0 1um 0.17um
paint nsc
box grow e 0.08um
box grow w 0.08um
paint li
box grow e 0.04um
box grow w 0.04um
paint nsd
box values -0.3um -0.3um 1.3um 0.47um
paint nwell
lappend names bias_ntap

write_devices bias
quit -noprompt
