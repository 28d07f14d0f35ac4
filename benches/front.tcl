# front.tcl: what the command benches rx.tcl and model.tcl share. Sourced after the bench sets
# bench (its name for messages), dir (the run folder) and root (the project root).

source [file join [file dirname [info script]] ngspice_log.tcl]

proc fail {msg} {
    puts stderr "$::bench: $msg"
    exit 1
}

# ngspice's settings for the kit, as signoff sets them for its own decks; the project root is on
# the source path, so that decks include project files by their relative names.
set f [open [file join $dir .spiceinit] w]
puts $f "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset sourcepath = ( \$sourcepath '$root' )"
close $f

# Runs ngspice in the run folder on a deck there; returns the log's text. A non-zero exit or an
# error line fails the bench, or with soft raises the error to the caller. (A deck with d_cosim
# does `cd` to the project root before its first analysis: the sequencer's model opens
# build/logic/srr_seq.vvp from there.)
proc ngspice {name {soft 0}} {
    global dir
    set deck [file join $dir $name.sp]
    set log [file join $dir $name.log]
    set t0 [clock milliseconds]
    set rc [catch {exec sh -c "cd '$dir' && exec ngspice -b '$deck' -o '$log'" 2>@1} out]
    set text ""
    if {[file exists $log]} { set f [open $log]; set text [read $f]; close $f }
    foreach line [split $text \n] {
        # the trim's own budget check is reported, not fatal: the osc bench judges tau
        if {[string match "trim: CHECK*" $line]} { puts [string map {= :} $line] }
    }
    set bad [nglog::failures $text]
    if {$rc || [llength $bad]} {
        if {![llength $bad]} { set bad [list [string range $out 0 300]] }
        set msg "ngspice on $name.sp: [join [lrange $bad 0 4] {; }] (see $log)"
        if {$soft} { return -code error $msg }
        fail $msg
    }
    puts [format "%s: %s.sp ran in %.0f s" $::bench $name [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return $text
}

# `name = number` lines of a log
proc figures {text} {
    set d {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$} $line -> k v]} { dict lappend d $k $v }
    }
    return $d
}
proc need {d key} {
    if {![dict exists $d $key]} { fail "the measure '$key' is missing" }
    set v [lindex [dict get $d $key] end]
    if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
        fail "the measure '$key' is not a number: $v"
    }
    return $v
}

# DC sources of a code's bits
proc code_sources {name code width} {
    set s ""
    for {set b 0} {$b < $width} {incr b} {
        set lvl [expr {($code >> $b) & 1 ? "{vdd}" : "0"}]
        append s "V${name}$b ${name}$b 0 $lvl\n"
    }
    return $s
}

# the front at the sample bias, with the board, the source and the admittance probe
proc front_deck {title x2 extra control} {
    return "* $title at $::env(SIGNOFF_CORNER)
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include spice/srr_front.spice
.include benches/board.inc
.csparam vddc = {vdd}
Vdd VDD 0 {vdd}
Iib VDD ibias dc 10u
Ven en 0 {vdd}
vq quench 0 dc 0
vten tail_en 0 dc {vdd}
vs2 s2 0 dc 0
vdrst det_rst 0 dc 0
vd1en det1_en 0 dc {vdd}
vd2en det2_en 0 dc 0
vx2 x2 0 dc [expr {$x2 ? "{vdd}" : 0}]
$extra
Xf VDD 0 rf_in tank_p tank_n ibias en quench tail_en s2 tc0 tc1 tc2 tc3 tc4 tc5 b0 b1 b2 b3 b4 b5 b6
+ det_rst det1_en det2_en x2 h1 h2 nbc srr_front
Xb src rf_in tank_p tank_n 0 srr_board
Rsrc srcv src 50
vrf srcv 0 dc 0 ac 0
iinj tank_n tank_p dc 0 ac 1
.control
$control
.endc
.end"
}
