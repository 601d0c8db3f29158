# Drawing helpers shared by the layout scripts; every coordinate is in um

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc tag {name layer x1 y1 x2 y2 {port 0}} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$port} {port make}
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
}

# One generated cell for each set of parameters
proc device {type args} {
    global generated
    set key [list $type {*}$args]
    if {![info exists generated($key)]} {
        set generated($key) [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    }
    return $generated($key)
}
