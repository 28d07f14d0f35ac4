# model_ber.tcl: the model's long records and bit error rate curve (outside CI)
#   tclsh benches/model_ber.tcl ber|record RATE_KBPS PAR OUTDIR
# PAR: the model_phys.par of a model bench run (its figures and trim codes at one corner, the
# tank tuned as the circuit, without the transient integration's shift).
# ber: 10,000 bits at each input power of the rate's list -> OUTDIR/ber_RATE.dat
# record: 50,000 bits at -60 dBm -> OUTDIR/record_RATE.dat
# Lines "rate_kbps pin_dbm bits errors ber" (a # header); noise from .noise, fixed seeds.

lassign $argv mode rate par out
if {$mode ni {ber record} || $rate ni {500 250} || $par eq "" || $out eq ""} {
    puts stderr "model_ber: usage: tclsh benches/model_ber.tcl ber|record 500|250 PAR OUTDIR"
    exit 1
}
if {![file exists $par]} {
    puts stderr "model_ber: $par is missing (make model-run runs the model bench at tt)"
    exit 1
}
file mkdir $out
set codes {}
set f [open $par]
while {[gets $f line] >= 0} {
    if {[regexp {^(\w+) = (\S+)$} $line -> k v]} { dict set codes $k $v }
}
close $f
set x [expr {$rate == 250 ? "_x2" : ""}]
set plus ""
foreach k {f1_code f2_code tail_code} {
    if {![dict exists $codes $k$x]} {
        puts stderr "model_ber: $par has no $k$x"
        exit 1
    }
    append plus " +$k=[expr {int([dict get $codes $k$x])}]"
}
set vvp [file join $out model_$mode$rate.vvp]
if {[catch {exec iverilog -g2012 -o $vvp model/srr_model.sv rtl/srr_seq.sv model/srr_model_tb.sv 2>@1} msg]} {
    puts stderr "model_ber: iverilog: $msg"
    exit 1
}
proc run {p n rate} {
    global vvp par plus
    set r [expr {$rate == 250}]
    if {[catch {exec vvp -n $vvp +model_par=$par {*}$plus +rate=$r +bits=$n +dbm=$p +seed=3 +bseed=5 2>@1} o]
        || ![regexp {errors = (\d+)} $o -> e]} {
        puts stderr "model_ber: vvp at $p dBm: $o"
        exit 1
    }
    return $e
}
if {$mode eq "ber"} {
    set n 10000
    set powers [expr {$rate == 250 ? {-76 -78 -80 -82 -84 -86 -88 -90} : {-72 -74 -76 -78 -80 -82 -84 -86}}]
} else {
    set n 50000
    set powers {-60}
}
set f [open [file join $out ${mode}_$rate.dat] w]
puts $f "# rate_kbps pin_dbm bits errors ber  (model, $par, noise from .noise, seed 3)"
foreach p $powers {
    set e [run $p $n $rate]
    set line [format "%d %.1f %d %d %.3e" $rate $p $n $e [expr {double($e) / $n}]]
    puts $line
    puts $f $line
    flush $f
}
close $f
