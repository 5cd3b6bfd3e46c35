# LEF abstract of a block from its GDS, run by make lef:
#   magic -dnull -noconsole -rcfile KIT_MAGICRC scripts/lef.tcl
# with LEF_CELL, LEF_GDS and LEF_OUT set, and LEF_PORTS holding "name direction use" for every port.
foreach key {LEF_CELL LEF_GDS LEF_OUT LEF_PORTS} {
    if {![info exists ::env($key)]} {
        puts stderr "lef.tcl: $key is not set"
        exit 1
    }
}
set cell $::env(LEF_CELL)

if {[catch {
    gds read $::env(LEF_GDS)
    if {[cellname list exists $cell] == 0} { error "$::env(LEF_GDS) holds no cell $cell" }
    load $cell
    select top cell

    # every label of the top cell becomes a port, then each gets the direction and use of the port table
    port makeall
    set named {}
    set index [port first]
    while {$index != -1} {
        lappend named [port $index name]
        set index [port $index next]
    }
    foreach {name direction use} $::env(LEF_PORTS) {
        if {[lsearch -exact $named $name] < 0} { error "port $name of $cell has no label in $::env(LEF_GDS)" }
        set index [port $name index]
        port $index class $direction
        port $index use $use
    }
    foreach name $named {
        if {[lsearch -exact $::env(LEF_PORTS) $name] < 0} { error "label $name of $cell is no port of the table" }
    }

    # pins on the metal of their labels, every other piece of metal under an obstruction
    property LEFclass BLOCK
    lef write $::env(LEF_OUT) -hide
} problem]} {
    puts stderr "lef.tcl: $cell: $problem"
    exit 1
}
quit -noprompt
