proc device {name generator args} {
    load $name -silent
    box values 0 0 0 0
    set parameters [dict merge [sky130::${generator}_defaults] $args]
    sky130::${generator}_draw $parameters
}

# odd finger counts give a and b the same number of diffusion strips
device tgate_nfet sky130_fd_pr__nfet_01v8_lvt w 0.67 l 0.15 nf 3 guard 1
device tgate_pfet sky130_fd_pr__pfet_01v8_lvt w 2 l 0.35 nf 5 guard 1

cellname create tgate_devices
load tgate_devices
select top cell
edit
box values 0 0 0 0
getcell tgate_nfet
getcell tgate_pfet

file mkdir build/devices
gds write build/devices/tgate_devices.gds
quit -noprompt
