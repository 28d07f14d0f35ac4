#!/usr/bin/env tclsh
# Gate-level Verilog (Yosys write_verilog -noattr, one flat module of kit cells) to a
# SPICE subcircuit that instantiates the kit's sky130_fd_sc_hd cells.
#
#   tclsh rtl/srr_seq_v2spice.tcl NETLIST.v CELLS.spice OUT.spice
#
# Subcircuit ports: VDD VSS, then the module's ports in their order, bus bits as
# name<bit> (f1_code[3] -> f1_code3). Power pins: VPWR and VPB on VDD, VGND and VNB on
# VSS. Cell pin order comes from the kit's .subckt lines. A cell pin left open in the
# Verilog gets its own node (nc_<instance>_<pin>). Any other statement (assign, a
# constant on a pin) is an error: the synthesis script ties constants with conb cells.

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh srr_seq_v2spice.tcl NETLIST.v CELLS.spice OUT.spice"
    exit 2
}
lassign $argv vfile cellfile outfile

# The fixed port list of the SPICE view srr_seq (architecture.md, port lists).
set want_ports [list VDD VSS clk en rate]
foreach {bus n} {f1_code 7 f2_code 7 tail_code 6} {
    for {set i 0} {$i < $n} {incr i} { lappend want_ports $bus$i }
}
lappend want_ports cmp_out quench tail_en
for {set i 0} {$i < 6} {incr i} { lappend want_ports tc$i }
lappend want_ports s2
for {set i 0} {$i < 7} {incr i} { lappend want_ports bank$i }
lappend want_ports det_rst det1_en det2_en x2 cmp_en cmp_lat data valid

proc die {msg} { puts stderr "srr_seq_v2spice: $msg"; exit 1 }

# Verilog net name -> SPICE node name
proc node {name ports} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} { set name [string range $name 1 end] }
    if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)\[(\d+)\]$} $name -> base bit]} {
        if {[dict exists $ports $base]} { return $base$bit }   ;# a port bit: name<bit>
        return ${base}_$bit
    }
    if {[regexp {^[01]?'[bB][01]$|^1'[bB][01xz]$} $name]} { die "constant $name on a pin" }
    regsub -all {[^A-Za-z0-9_]} $name _ name
    return $name
}

# kit cells: name -> pin list
set cells [dict create]
set f [open $cellfile]
while {[gets $f line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cname pins]} {
        dict set cells $cname [regexp -all -inline {\S+} $pins]
    }
}
close $f

set f [open $vfile]
set text [read $f]
close $f
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text

if {![regexp {module\s+(\w+)\s*\(([^;]*)\)\s*;(.*)endmodule} $text -> modname plist body]} {
    die "no module in $vfile"
}
# port names as written (escaped bits), and the buses they belong to
set vports {}
set ports [dict create]
foreach p [split $plist ,] {
    set p [string trim $p]
    lappend vports $p
    set q [string trimleft $p \\]
    regexp {^([A-Za-z_][A-Za-z0-9_]*)} $q -> base
    dict set ports $base 1
}
set sports [list VDD VSS]
foreach p $vports { lappend sports [node $p $ports] }
if {$sports ne $want_ports} {
    die "port list differs from the fixed one:\n  got  $sports\n  want $want_ports"
}

set out {}
set ncell 0
set count [dict create]
foreach stmt [split $body ";"] {
    set stmt [string trim $stmt]
    if {$stmt eq ""} continue
    if {[regexp {^(input|output|inout|wire)\s} $stmt]} continue
    if {[regexp {^assign\s} $stmt]} { die "assign in the netlist: $stmt" }
    if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $stmt -> cell inst conns]} {
        die "cannot read: $stmt"
    }
    if {![dict exists $cells $cell]} { die "cell $cell is not in $cellfile" }
    set pinmap [dict create]
    foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()]*?)\s*\)} $conns] {
        if {$net eq ""} continue
        dict set pinmap $pin [node $net $ports]
    }
    set iname [node $inst $ports]
    set nodes {}
    foreach pin [dict get $cells $cell] {
        switch -- $pin {
            VPWR - VPB { lappend nodes VDD }
            VGND - VNB { lappend nodes VSS }
            default {
                if {[dict exists $pinmap $pin]} {
                    lappend nodes [dict get $pinmap $pin]
                } else {
                    lappend nodes nc_${iname}_$pin
                }
            }
        }
    }
    foreach pin [dict keys $pinmap] {
        if {$pin ni [dict get $cells $cell]} { die "$cell has no pin $pin" }
    }
    lappend out "X$iname [join $nodes] $cell"
    incr ncell
    dict incr count $cell
}

set f [open $outfile w]
puts $f "* srr_seq: synthesised netlist of rtl/srr_seq.sv on sky130_fd_sc_hd (tt Liberty),"
puts $f "* converted by rtl/srr_seq_v2spice.tcl from [file tail $vfile]. Generated: do not edit."
puts $f "* Needs the kit's cells: \$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
set line "* $ncell cells:"
foreach c [lsort [dict keys $count]] {
    set item " [string map {sky130_fd_sc_hd__ {}} $c] [dict get $count $c]"
    if {[string length $line] + [string length $item] > 88} {
        puts $f $line
        set line "*"
    }
    append line $item
}
puts $f $line
puts $f ""
set line ".subckt $modname"
foreach p $sports {
    if {[string length $line] + [string length $p] > 88} {
        puts $f $line
        set line "+"
    }
    append line " $p"
}
puts $f $line
foreach l $out { puts $f $l }
puts $f ".ends $modname"
close $f
puts "srr_seq_v2spice: $ncell cells -> $outfile"
