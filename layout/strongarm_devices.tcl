source layout/devices.tcl

# one-finger devices without guard rings; the gate contact stops at li, so that met1 strips can
# pass it on their way to the next row
set fets {n 2   n 1   n 0.5   p 2   p 1}
foreach {type width} $fets {
    set name [string map {. p} strongarm_${type}fet_w${width}]
    device $name sky130_fd_pr__${type}fet_01v8 w $width l 0.15 nf 1 guard 0 topc 1 botc 0 viagate 0
}

# tap pieces, laid end to end along the tap rows
tap_pieces strongarm

write_devices strongarm
quit -noprompt
