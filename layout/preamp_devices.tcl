source layout/devices.tcl

# input pairs, one cell per cross-quad unit
device preamp_in1 sky130_fd_pr__nfet_01v8 w 8 l 0.5 nf 2 guard 0
device preamp_in1_dummy sky130_fd_pr__nfet_01v8 w 8 l 0.5 nf 1 guard 0
# second-stage units share one drain between two fingers, as the schematic's ad assumes
device preamp_in2 sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 2 guard 0
device preamp_in2_dummy sky130_fd_pr__nfet_01v8 w 1 l 0.5 nf 1 guard 0

# tail units and the fast-mode gate switches
device preamp_tail sky130_fd_pr__nfet_01v8 w 1 l 1 nf 11 guard 0
device preamp_pass sky130_fd_pr__nfet_01v8_lvt w 1 l 0.15 nf 1 guard 1
device preamp_off sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 1

# load segments and their fast-mode shorts
device preamp_res1 sky130_fd_pr__res_high_po_0p69 w 0.69 l 21 guard 0
device preamp_res1_short sky130_fd_pr__res_high_po_0p69 w 0.69 l 14.5 guard 0
device preamp_res2 sky130_fd_pr__res_high_po_0p35 w 0.35 l 28.5 guard 0
device preamp_res2_short sky130_fd_pr__res_high_po_0p35 w 0.35 l 22.4 guard 0
device preamp_short sky130_fd_pr__pfet_01v8 w 4 l 0.15 nf 1 guard 1

# substrate tap piece, laid end to end along the rows
load preamp_ptap -silent
box values 0 0 2um 0.17um
sky130::subconn_draw
lappend names preamp_ptap

write_devices preamp
quit -noprompt
