# core devices
# Run by make layout: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/devices.tcl
# Writes one GDS file a device into build/layout/devices.

set out build/layout/devices
file mkdir $out

proc emit {name generator parameters} {
    global out
    load $name -force
    box 0 0 0 0
    set values [dict merge [sky130::${generator}_defaults] $parameters]
    sky130::${generator}_draw $values
    gds write $out/$name.gds
    puts "devices: wrote $out/$name.gds"
}

# size of a device in a cell's netlist, as {model w l}
proc netlist_device {cell instance} {
    set file [open cells/$cell.spice]
    set text [read $file]
    close $file
    if {![regexp -line "^$instance\\s.*\\s(sky130_fd_pr__\\S+)\\s+w=(\\S+)\\s+l=(\\S+)" $text -> model w l]} {
        error "devices: no $instance in cells/$cell.spice"
    }
    return [list $model $w $l]
}

# parallel tg_switch instances on tap T0 of the tap selector
proc gates_per_tap {} {
    set file [open cells/tap_selector.spice]
    set text [read $file]
    close $file
    set count [regexp -all -line {^X\S+\s+T0\s+OUT\s} $text]
    if {$count == 0} {
        error "devices: no gate on T0 in cells/tap_selector.spice"
    }
    return $count
}

# Single fingers only: with two fingers the generator puts one gate contact at the
# bottom, where it would block the source and drain stubs.
# Gate contacts only on top, so sources and drains leave downwards past the ring.
# The ring's left side gets met1 for its supply stub.
set mos {nf 1 topc 1 botc 0 guard 1 viagl 100}

# tap selector gates, sized from the cells that the schematic uses
# Each is one device as wide as the parallel gates of one tap.
set parallel [gates_per_tap]
foreach {name instance} {tgn XMN tgp XMP} {
    lassign [netlist_device tg_switch $instance] model w l
    emit $name $model [dict merge $mos [list w [expr {$w * $parallel}] l $l]]
}

# switch S, every transistor of the reference sampler as it stands in its netlist
set file [open cells/ref_sampler.spice]
set sampler [read $file]
close $file
set found 0
foreach {line instance model w l} [regexp -all -inline -line {^(X\S+)\s.*\s(sky130_fd_pr__\S*fet\S*)\s+w=(\S+)\s+l=(\S+)} $sampler] {
    emit sampler_$instance $model [dict merge $mos [list w $w l $l]]
    incr found
}
if {$found == 0} {
    error "devices: no transistor in cells/ref_sampler.spice"
}

# comparator
emit n2 sky130_fd_pr__nfet_01v8 [dict merge $mos {w 2 l 0.15}]
emit quad sky130_fd_pr__nfet_01v8 [dict merge $mos {w 2 l 0.75}]
emit latchn sky130_fd_pr__nfet_01v8 [dict merge $mos {w 2 l 0.3}]
emit p2 sky130_fd_pr__pfet_01v8 [dict merge $mos {w 2 l 0.15}]
emit p1 sky130_fd_pr__pfet_01v8 [dict merge $mos {w 1 l 0.15}]
emit p06 sky130_fd_pr__pfet_01v8 [dict merge $mos {w 0.6 l 0.15}]
emit p05 sky130_fd_pr__pfet_01v8 [dict merge $mos {w 0.5 l 0.15}]

# ladder unit as parallel strips of the widest drawn res_high_po, and CR
lassign [netlist_device ladder {XRF\d+}] model w l
set strips [expr {round($w / 5.73)}]
if {abs($strips * 5.73 - $w) > 0.01} {
    error "devices: a ladder unit of w=$w is no whole number of 5.73 um strips"
}
emit unit sky130_fd_pr__res_high_po_5p73 [list l $l guard 0 nx $strips]
lassign [netlist_device ref_sampler XCR] model w l
emit cr $model [list w $w l $l]

quit -noprompt
