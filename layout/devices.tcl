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

proc tap_pieces {block} {
    global names
    load ${block}_ptap -silent
    box values 0 0 1um 0.17um
    sky130::subconn_draw
    lappend names ${block}_ptap

    load ${block}_ntap -silent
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
    lappend names ${block}_ntap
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
