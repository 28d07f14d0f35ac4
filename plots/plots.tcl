# plots.tcl: the datasheet's curves (make plots), from the runs in build/ into doc/*.png
# usage: tclsh plots/plots.tcl NAME ...   NAME: envelope tau bank sweep ber
# Each curve's inputs come from a make target (named in its error); a missing or unparsed input
# fails the script. The runs' commit and date come from the run.txt their targets write.

proc die {msg} {
    puts stderr "plots: $msg"
    exit 1
}
proc slurp {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}
# the one file that a glob pattern names
proc one {pattern target} {
    set g [glob -nocomplain $pattern]
    if {[llength $g] != 1} { die "[llength $g] files match $pattern (one due): run $target" }
    return [lindex $g 0]
}
# "TARGET on COMMIT, DATE (NOTE)" from a run folder's run.txt: COMMIT DATE [NOTE]
proc run_of {dir target} {
    set f [file join $dir run.txt]
    if {![file exists $f]} { die "$f is missing: run $target" }
    set t [string trim [slurp $f]]
    if {![regexp {^(\S+) (\d{4}-\d\d-\d\d)(?: (.+))?$} $t -> commit date note]} {
        die "$f: unparsed (commit and date due)"
    }
    set r "$target on $commit, $date"
    if {$note ne ""} { append r " ($note)" }
    return $r
}
# a gnuplot string literal
proc q {s} { return "'[string map {' ''} $s]'" }

file mkdir build/plots

proc envelope {} {
    set dat [one build/sweep/p-60/spec/rx500/*/rx_env.dat "make sweep"]
    set line [lindex [split [slurp $dat] \n] 0]
    if {![regexp {^# (rx\d+ at \w+, \S+ dBm):} $line -> head]} { die "$dat: unparsed first line '$line'" }
    return [list $dat [run_of build/sweep "make sweep"] "head=[q $head]"]
}

proc tau {} {
    set dat [one build/runs/tau_tt/spec/tau/*/tau_codes.dat "make plot-runs"]
    set head [lindex [split [slurp $dat] \n] 0]
    if {![regexp {tail_code (\d+) target_ns ([0-9.eE+-]+)} $head -> code target]} {
        die "$dat: unparsed first line '$head'"
    }
    return [list $dat [run_of build/runs/tau_tt "tau bench, make plot-runs"] \
        "code=$code; target=$target"]
}

# bank_codes.txt is ngspice's print of bk_f: index and MHz a line, under page headers
proc bank {} {
    set src [one build/runs/bank_tt/spec/bank/*/bank_codes.txt "make plot-runs"]
    set codes [file join [file dirname $src] trim.codes]
    if {![file exists $codes]} { die "$codes is missing: run make plot-runs" }
    lassign [slurp $codes] f1 f2 tail
    if {![string is integer -strict $tail]} { die "$codes: unparsed" }
    set dat build/plots/bank.dat
    set o [open $dat w]
    puts $o "# bank bench at tt ([file dirname $src]): code f_mhz"
    set n 0
    foreach line [split [slurp $src] \n] {
        if {[regexp {^(\d+)\s+([-+0-9.eE]+)\s*$} $line -> i f]} {
            if {$i != $n} { close $o; die "$src: code $i where $n is due" }
            puts $o "$i $f"
            incr n
        }
    }
    close $o
    if {$n != 128} { die "$src: $n codes (128 due)" }
    return [list $dat [run_of build/runs/bank_tt "bank bench, make plot-runs"] "code=$tail"]
}

proc sweep {} {
    set dat build/sweep/sweep.dat
    if {![file exists $dat]} { die "$dat is missing: run make sweep" }
    set failed {}
    set n 0
    foreach line [split [slurp $dat] \n] {
        if {[regexp {^# (\S+) failed} $line -> p]} { lappend failed $p }
        if {[regexp {^-?[0-9]} $line]} { incr n }
    }
    if {$n == 0} { die "$dat: no point with figures" }
    return [list $dat [run_of build/sweep "make sweep"] "failed=[q [join $failed {, }]]"]
}

# the model's BER curve: its run is named by the file's first header line that is not the
# column names, or else by the file and its date
proc ber {} {
    set dat build/model/ber.dat
    if {![file exists $dat]} { die "$dat is missing: run the model's BER target" }
    set head ""
    set n 0
    foreach line [split [slurp $dat] \n] {
        if {[string match "#*" $line]} {
            set h [string trim [string range $line 1 end]]
            if {$head eq "" && ![string match "rate_kbps pin_dbm*" $h]} { set head $h }
            continue
        }
        if {[string trim $line] eq ""} continue
        if {[llength [regexp -all -inline {\S+} $line]] != 5} { die "$dat: unparsed line '$line'" }
        incr n
    }
    if {$n == 0} { die "$dat: no points" }
    if {$head eq ""} {
        set head "$dat of [clock format [file mtime $dat] -format %Y-%m-%d]"
    }
    return [list $dat $head {}]
}

set names {envelope tau bank sweep ber}
if {![llength $argv]} { die "usage: tclsh plots/plots.tcl NAME ... ($names)" }
foreach name $argv {
    if {$name ni $names} { die "unknown curve '$name' ($names)" }
}
if {[catch {exec gnuplot --version}]} { die "gnuplot is missing (Debian's gnuplot-nox)" }
# each curve's PNG in doc/
set pngs {envelope rx_envelope tau tau_code bank bank_code sweep held_pin ber ber_pin}
foreach name $argv {
    lassign [$name] dat run vars
    set png doc/[dict get $pngs $name].png
    file delete $png
    set e "dat=[q $dat]; out=[q $png]; run=[q "data: $run; drawn by make plots"]"
    if {$vars ne ""} { append e "; $vars" }
    # gnuplot prints nothing on a good run: a warning (no valid points, say) fails the curve
    if {[catch {exec gnuplot -e $e plots/$name.gp 2>@1} msg] || $msg ne ""} {
        die "gnuplot on plots/$name.gp: $msg"
    }
    if {![file exists $png] || [file size $png] == 0} { die "$png was not written" }
    puts [format "plots: %s (%.0f kB) from %s" $png [expr {[file size $png] / 1024.0}] $dat]
}
