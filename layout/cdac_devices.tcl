# bridge side from the extracted core, see the bridge in spice/cdac.spice
set bridge_side 8.03

source layout/devices.tcl

# capacitors
device cdac_unit sky130_fd_pr__cap_mim_m3_1 w 8 l 8
device cdac_bridge sky130_fd_pr__cap_mim_m3_1 w $bridge_side l $bridge_side

# drivers, one cell per finger width and count
set fets {
    p 4 4   p 4 2   p 2 2   p 2 1   p 1 1   p 0.5 1
    n 4 2   n 2 2   n 2 1   n 1 1   n 0.5 1   n 0.42 1
}
foreach {type width fingers} $fets {
    set name [string map {. p} cdac_${type}fet_w${width}_nf${fingers}]
    # one-finger devices take their gate contact on top only, so the source can drop below
    set bottom_contact [expr {$fingers > 1 ? 1 : 0}]
    device $name sky130_fd_pr__${type}fet_01v8 w $width l 0.15 nf $fingers \
        guard 1 topc 1 botc $bottom_contact
}

write_devices cdac
quit -noprompt
