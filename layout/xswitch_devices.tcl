source layout/devices.tcl

# gate contacts at the lower end only, so that a rail can pass over the upper end
device xswitch_nfet sky130_fd_pr__nfet_01v8_lvt w 4 l 0.35 nf 5 guard 1 topc 0
device xswitch_pfet sky130_fd_pr__pfet_01v8_lvt w 4 l 2 nf 1 guard 1 botc 0

write_devices xswitch
quit -noprompt
