# kit devices from Magic's own generators, gathered in one library cell a block
set names {}

proc device {name generator args} {
    global names
    load $name -silent
    box values 0 0 0 0
    set parameters [dict merge [sky130::${generator}_defaults] $args]
    sky130::${generator}_draw $parameters
    lappend names $name
}

proc write_devices {block} {
    global names
    cellname create ${block}_devices
    load ${block}_devices
    select top cell
    edit
    box values 0 0 0 0
    foreach name $names { getcell $name }
    file mkdir build/devices
    gds write build/devices/${block}_devices.gds
}
