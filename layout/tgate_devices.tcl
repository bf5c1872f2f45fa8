source layout/devices.tcl

# odd finger counts give a and b the same number of diffusion strips
device tgate_nfet sky130_fd_pr__nfet_01v8_lvt w 0.67 l 0.15 nf 3 guard 1
device tgate_pfet sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 nf 5 guard 1

write_devices tgate
quit -noprompt
