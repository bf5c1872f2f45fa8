source layout/devices.tcl

# one-finger devices with their own guard ring and the gate contact on top only, so that the
# source can drop to the ring below
set fets {n 2   n 1   n 0.5   p 2   p 1}
foreach {type width} $fets {
    set name [string map {. p} strongarm_${type}fet_w${width}]
    device $name sky130_fd_pr__${type}fet_01v8 w $width l 0.15 nf 1 guard 1 topc 1 botc 0
}

write_devices strongarm
quit -noprompt
