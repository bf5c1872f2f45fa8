source layout/devices.tcl

# y switches, each in its own ring tied to its body
device sar10_y_nfet sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 1
device sar10_y_pfet sky130_fd_pr__pfet_01v8 w 4 l 0.15 nf 1 guard 1

write_devices sar10
quit -noprompt
