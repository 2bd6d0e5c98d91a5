package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizer.tcl]

set cases [file join $root tests cases lo_start]
set runs [file join $root build tests lo_start]
# the sizes file read without the other writers' keys, which this file does not test
set sizes [::sizer::read_dict_file [file join $root spec ring_mixer.sizes]]
set spec [::sizer::spec::read [file join $root spec ring_mixer.spec]]
set band_mv [::sizer::value $sizes bench_vbias_band_mv]
set wait_ns [::sizer::value $sizes bench_lo_wait_ns]

proc with_size {sizes key value} {
    dict set sizes $key [list $value "test case"]
    return $sizes
}

proc tt_header {} {
    return [join {
        ".lib cornerMOSlv.lib mos_tt"
        ".lib cornerHBT.lib hbt_typ"
        ".lib cornerRES.lib res_typ"
        ".lib cornerCAP.lib cap_typ"
        ".temp 27"
        ".option seed=1"
        ".param vdd=1.2"
    } \n]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc within {value low high} {
    return [expr {$value > $low && $value < $high}]
}

# the written bench after a tt header and the circuit, with extra parameters last
proc lo_start_run {name circuit sizes {parameters ""}} {
    set bench [::sizer::lo_start::deck $sizes $::spec]
    set folder [file join $::runs $name]
    file delete -force $folder
    set deck [list [lindex [split $bench \n] 0] [tt_header] ".include \"$circuit\"" [::sizer::deck_body $bench]]
    if {$parameters ne ""} { lappend deck ".param $parameters" }
    lappend deck .end
    return [::sizer::spice_run $folder [join $deck \n]]
}

# The first-order stand-in rises by 40 mV through 100 ns once the ramp passes
# its switch, which lies between the LO-off load and the load at 0.2 V.
set first_order {level_v 0.62 rise_mv 40 tau_ns 100 switch_ua 1 bump_mv 0 bump_ns 1500 bump_width_ns 100
                 second_mv 0 second_ns 2000 second_width_ns 100}

proc stand_in_run {name changes {sizes ""}} {
    if {$sizes eq ""} { set sizes $::sizes }
    set parameters [dict merge $::first_order $changes]
    set text [lmap {key value} $parameters { string cat $key = $value }]
    return [lo_start_run $name [file join $::cases first_order.spice] $sizes [join $text]]
}

proc stand_in_figures {name changes {sizes ""}} {
    return [::sizer::lo_start_read [stand_in_run $name $changes $sizes] $::spec "lo_start test $name"]
}

# hand calculations
# A first-order VBIAS that starts rise_mv from its final value at the switch
# leaves the band tau ln(|rise_mv| / band) later.
proc first_order_ns {tau_ns rise_mv} {
    return [expr {$tau_ns * log(abs($rise_mv) / $::band_mv)}]
}

# A gaussian bump of peak b and width w at t0 last leaves the band at t0 + w sqrt(ln(|b| / band)).
proc bump_exit_ns {bump_mv bump_ns width_ns} {
    return [expr {$bump_ns + $width_ns * sqrt(log(abs($bump_mv) / $::band_mv))}]
}

# A 1 ns ramp passes the switch, with its 0.5 ns smoothing, within 1.5 ns of its start.
# A stop from 0.6 V passes it some 5 ns later, as the smoothed load falls from
# the ring's milliamperes to the switch's 1 uA.
set quick [with_size $sizes bench_lo_ramp_ns 1]
set late 1.5
set late_stop 6

test lo-start-writer-load "the ring load is the bias bench's twelve phases at the ramped amplitude" -body {
    set ::sizer::command "bin/sizer views spec/ring_mixer.sizes"
    set bias [dict get [::sizer::cells::write $sizes] benches/bias.sp]
    set bench [::sizer::lo_start::deck $sizes $spec]
    set expected [string map {lo_amp* v(amp)*} [lsearch -all -inline -regexp [split $bias \n] {^(Bphase|Vphase|Xphase|Bring)}]]
    set written [lsearch -all -inline -regexp [split $bench \n] {^(Bphase|Vphase|Xphase|Bring)}]
    list [::sizer::value $sizes bench_lo_phases] [llength [lsearch -all $written Bphase*]] [expr {$written eq $expected}]
} -result {12 12 1}

test lo-start-writer-names "the figures take their names from the spec file's amplitudes" -body {
    set changed [dict replace $spec lo_amp_comp_v 0.5]
    set bench [::sizer::lo_start::deck $sizes $changed]
    set names [::sizer::lo_start::figures $changed]
    list $names [expr {[lsearch -inline -regexp [split $bench \n] {^\s*print }] eq "  print $names"}]
} -result {{settle_lo02_ns vbias_lo02_v overshoot_lo02_mv settle_lo05_ns vbias_lo05_v overshoot_lo05_mv settle_lo02_lo05_ns overshoot_lo02_lo05_mv settle_lo05_lo02_ns overshoot_lo05_lo02_mv settle_lo05_off_ns overshoot_lo05_off_mv settle_lo02_off_ns overshoot_lo02_off_mv} 1}

test lo-start-writer-moves "the bench runs every change between off and the two amplitudes, up and down" -body {
    set bench [::sizer::lo_start::deck $sizes $spec]
    set moves {}
    foreach line [split $bench \n] {
        if {[regexp {^alter v(start|final) dc = (\S+)$} $line -> source amplitude]} {
            lappend moves $amplitude
        }
    }
    set moves
} -result {0 0.2 0 0.6 0.2 0.6 0.6 0.2 0.6 0 0.2 0}

test lo-start-writer-short-run "a run that leaves no time between the ramp and the held end is refused" -body {
    set run [expr {$wait_ns + [::sizer::value $sizes bench_lo_ramp_ns] + [::sizer::value $sizes bench_lo_hold_ns]}]
    ::sizer::lo_start::deck [with_size $sizes bench_lo_run_ns $run] $spec
} -returnCodes error -match glob -result {lo_start bench: the run of * ns leaves no time to settle*}

foreach {direction changes} {rises {} falls {level_v 0.66 rise_mv -40}} {
    test lo-start-hand-$direction "a first-order VBIAS that $direction settles when the hand calculation says" -body {
        set parameters [dict merge $first_order $changes]
        set figures [stand_in_figures hand_$direction $changes $quick]
        set expected [first_order_ns [dict get $parameters tau_ns] [dict get $parameters rise_mv]]
        set final [expr {[dict get $parameters level_v] + 1e-3 * [dict get $parameters rise_mv]}]
        set result {}
        foreach suffix {lo02 lo06} {
            set settle [dict get $figures settle_${suffix}_ns]
            puts "hand $direction $suffix: settled in $settle ns against $expected ns, final [dict get $figures vbias_${suffix}_v] V against $final V"
            lappend result [within $settle $expected [expr {$expected + $late}]] [near [dict get $figures vbias_${suffix}_v] $final 1e-6]
        }
        # The stops move VBIAS back by the same step, and the changes between the two amplitudes not at all.
        foreach name {lo06_off lo02_off} {
            set settle [dict get $figures settle_${name}_ns]
            puts "hand $direction $name: settled in $settle ns against $expected ns"
            lappend result [within $settle $expected [expr {$expected + $late_stop}]]
        }
        foreach name {lo02_lo06 lo06_lo02} {
            lappend result [dict get $figures settle_${name}_ns]
        }
        set result
    } -result {1 1 1 1 1 1 0.0 0.0}
}

# The switch is passed partway up the 10 ns ramp, later on the lower final
# amplitude, so a time counted from the ramp's end or from time 0 falls outside.
test lo-start-ramp-start "the settling time counts from the start of the 10 ns ramp" -body {
    set figures [stand_in_figures ramp_start {}]
    set expected [first_order_ns 100 40]
    set ramp [::sizer::value $sizes bench_lo_ramp_ns]
    set low [dict get $figures settle_lo02_ns]
    set high [dict get $figures settle_lo06_ns]
    puts "ramp start: $low and $high ns against $expected ns plus part of the $ramp ns ramp"
    set latest [expr {$expected + $ramp}]
    list [within $low $expected $latest] [within $high $expected $latest] [expr {$low > $high}]
} -result {1 1 1}

# A late bump just past the band is the last exit, though smaller than the
# first-order step before it; one just inside leaves the step's settling.
foreach {case bump} {above_past 1.02 below_past -1.02 above_inside 0.98 below_inside -0.98} {
    test lo-start-bump-$case "a late bump of $bump mV is judged against the 1 mV band" -body {
        set figures [stand_in_figures bump_$case [list bump_mv $bump] $quick]
        if {abs($bump) > $band_mv} {
            set low [expr {[bump_exit_ns $bump 1500 100] - $wait_ns - 0.5}]
            set high [expr {$low + 1.0}]
        } else {
            set low [first_order_ns 100 40]
            set high [expr {$low + $late}]
        }
        set result {}
        foreach suffix {lo02 lo06} {
            set settle [dict get $figures settle_${suffix}_ns]
            puts "bump $bump mV $suffix: settled in $settle ns against $low to $high ns"
            lappend result [within $settle $low $high]
        }
        set result
    } -result {1 1}
}

test lo-start-bump-early "a larger bump before the step has settled does not move the settling time" -body {
    set figures [stand_in_figures bump_early {bump_mv 5 bump_ns 100 bump_width_ns 10} $quick]
    set expected [first_order_ns 100 40]
    set high [expr {$expected + $late}]
    list [within [dict get $figures settle_lo02_ns] $expected $high] [within [dict get $figures settle_lo06_ns] $expected $high]
} -result {1 1}

test lo-start-still-moving "a VBIAS still moving at the end fails the run" -body {
    stand_in_figures still_moving {tau_ns 2000} $quick
} -returnCodes error -match glob -result {*ngspice reported 'Error: lo_start: vbias ends * mV from its final value in the run from off to 0.2 V'}

# With tau chosen so that VBIAS ends 1.02 or 0.98 mV from its final value, the
# first fails on its end and the second on its last exit, inside the held end.
foreach {case end_mv message} {past 1.02 {vbias ends 1.02* mV from its final value} inside 0.98 {vbias last leaves the band at 29* ns}} {
    test lo-start-end-$case "VBIAS ending $end_mv mV from its final value fails the run" -body {
        set run [::sizer::value $sizes bench_lo_run_ns]
        set tau [expr {($run - $wait_ns) / log(40 / $end_mv)}]
        stand_in_figures end_$case [list tau_ns $tau] $quick
    } -returnCodes error -match glob -result "*Error: lo_start: $message in the run from off to 0.2 V*"
}

# A 1.5 mV bump 20 ns wide leaves the band 12.74 ns after its peak, placed so
# that it leaves 1 ns either side of the start of the held end.
proc hold_run {name offset} {
    set hold_from [expr {[::sizer::value $::sizes bench_lo_run_ns] - [::sizer::value $::sizes bench_lo_hold_ns]}]
    set peak [expr {$hold_from + $offset - [bump_exit_ns 1.5 0 20]}]
    set figures [stand_in_figures $name [list bump_mv 1.5 bump_ns $peak bump_width_ns 20] $::quick]
    return [list $figures [expr {$hold_from + $offset - $::wait_ns}]]
}

test lo-start-hold-before "a last exit 1 ns before the held end of the run is the settling time" -body {
    lassign [hold_run hold_before -1] figures expected
    near [dict get $figures settle_lo02_ns] $expected 0.2
} -result 1

test lo-start-hold-after "a last exit 1 ns into the held end of the run fails the run" -body {
    hold_run hold_after 1
} -returnCodes error -match glob -result {*Error: lo_start: vbias last leaves the band at 2501* ns in the run from off to 0.2 V, inside its last 500 ns*}

# overshoot, with the stand-in rising by 40 mV on each start and falling on
# each stop, and a 30 mV bump long after the step. The bump is the overshoot
# of the moves it lies past in their direction and of the changes between the
# two amplitudes, which move VBIAS less than the band; against a move it reads nil.
foreach {sense bump expected} {above 30 {30 30 30 30 0 0} below -30 {0 0 30 30 30 30}} {
    test lo-start-overshoot-$sense "a bump of $bump mV is the overshoot of the moves it lies past" -body {
        set figures [stand_in_figures overshoot_$sense [list bump_mv $bump] $quick]
        set result {}
        foreach name {lo02 lo06 lo02_lo06 lo06_lo02 lo06_off lo02_off} {
            set overshoot [dict get $figures overshoot_${name}_mv]
            puts "overshoot $sense $name: $overshoot mV"
            if {[near $overshoot 30 0.05]} {
                lappend result 30
            } elseif {[near $overshoot 0 0.05]} {
                lappend result 0
            } else {
                lappend result $overshoot
            }
        }
        set result
    } -result $expected
}

foreach {order first second} {larger_first 30 20 larger_last 20 30} {
    test lo-start-overshoot-$order "the overshoot is the larger of two bumps of $first and $second mV" -body {
        set figures [stand_in_figures overshoot_$order [list bump_mv $first bump_ns 1000 second_mv $second second_ns 1800] $quick]
        list [near [dict get $figures overshoot_lo02_mv] 30 0.05] [near [dict get $figures overshoot_lo06_off_mv] 0 0.05]
    } -result {1 1}
}

# The aim of 50 mV, with a 50 ns step and a bump 20 ns wide at 400 ns, where
# the step is 0.02 mV from its end, so that every change settles inside 500 ns.
foreach {case bump expected} {past 50.2 {lo02 lo06 lo02_lo06 lo06_lo02} inside 49.8 {}} {
    test lo-start-aim-overshoot-$case "a $bump mV overshoot is judged against the aim of 50 mV" -body {
        set figures [stand_in_figures aim_overshoot_$case [list tau_ns 50 bump_mv $bump bump_ns 400 bump_width_ns 20] $quick]
        puts "aim overshoot $case: [dict get $figures overshoot_lo02_mv] mV"
        lmap miss [::sizer::lo_start::misses $figures $spec] { lindex $miss 0 }
    } -result $expected
}

# The aim of 500 ns, with a first-order step of 40 mV that settles in tau ln(40)
# plus at most 6 ns.
foreach {case settle_ns expected} {past 501 {lo02 lo06 lo06_off lo02_off} inside 493 {}} {
    test lo-start-aim-settle-$case "a settling time near $settle_ns ns is judged against the aim of 500 ns" -body {
        set tau [expr {$settle_ns / log(40 / $band_mv)}]
        set figures [stand_in_figures aim_settle_$case [list tau_ns $tau] $quick]
        puts "aim settle $case: [dict get $figures settle_lo02_ns] and [dict get $figures settle_lo06_off_ns] ns"
        lmap miss [::sizer::lo_start::misses $figures $spec] { lindex $miss 0 }
    } -result $expected
}

test lo-start-prints-only-figures "a run prints no other name = number line" -body {
    set output [stand_in_run only_figures {} $quick]
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name number] && [string is double -strict $number]} {
            lappend names $name
        }
    }
    set names
} -result [::sizer::lo_start::figures $spec]

# reading of printed lines
set good {settle_lo02_ns = 3.163193e+02
vbias_lo02_v = 6.816032e-01
overshoot_lo02_mv = 2.998713e+01
settle_lo06_ns = 3.535801e+02
vbias_lo06_v = 3.495522e-01
overshoot_lo06_mv = 2.064712e-02
settle_lo02_lo06_ns = 3.430412e+02
overshoot_lo02_lo06_mv = 2.411735e-02
settle_lo06_lo02_ns = 6.437903e+02
overshoot_lo06_lo02_mv = 4.523418e+01
settle_lo06_off_ns = 6.677012e+02
overshoot_lo06_off_mv = 1.621734e+02
settle_lo02_off_ns = 2.603915e+02
overshoot_lo02_off_mv = 5.415712e+01}

test lo-start-read-good "fourteen printed figures are read" -body {
    set figures [::sizer::lo_start_read $good $spec]
    list [dict size $figures] [dict get $figures settle_lo06_ns] [dict get $figures overshoot_lo06_off_mv]
} -result {14 353.5801 162.1734}

test lo-start-read-missing "a missing figure fails the reading" -body {
    ::sizer::lo_start_read [string map {"vbias_lo06_v = 3.495522e-01" ""} $good] $spec
} -returnCodes error -result {lo_start run: no value for vbias_lo06_v}

test lo-start-read-garbled "a figure that is not a number fails the reading" -body {
    ::sizer::lo_start_read [string map {3.163193e+02 3.16x3e+02} $good] $spec
} -returnCodes error -match glob -result {*settle_lo02_ns = 3.16x3e+02' holds no number}

test lo-start-read-nan "a figure of nan fails the reading" -body {
    ::sizer::lo_start_read [string map {3.535801e+02 nan} $good] $spec
} -returnCodes error -match glob -result {*holds no number}

test lo-start-read-twice "a figure printed twice fails the reading" -body {
    ::sizer::lo_start_read "$good\nsettle_lo02_ns = 10" $spec
} -returnCodes error -result {lo_start run: settle_lo02_ns is printed more than once}

test lo-start-read-negative "a negative settling time fails the reading" -body {
    ::sizer::lo_start_read [string map {3.163193e+02 -3.163193e+02} $good] $spec
} -returnCodes error -result {lo_start run: settle_lo02_ns is -316.3193, below zero}

test lo-start-read-overshoot-missing "a missing overshoot fails the reading" -body {
    ::sizer::lo_start_read [string map {"overshoot_lo06_lo02_mv = 4.523418e+01" ""} $good] $spec
} -returnCodes error -result {lo_start run: no value for overshoot_lo06_lo02_mv}

test lo-start-read-overshoot-garbled "an overshoot that is not a number fails the reading" -body {
    ::sizer::lo_start_read [string map {1.621734e+02 1.62l734e+02} $good] $spec
} -returnCodes error -match glob -result {*overshoot_lo06_off_mv = 1.62l734e+02' holds no number}

test lo-start-read-overshoot-negative "a negative overshoot fails the reading" -body {
    ::sizer::lo_start_read [string map {5.415712e+01 -5.415712e+01} $good] $spec
} -returnCodes error -result {lo_start run: overshoot_lo02_off_mv is -54.15712, below zero}

test lo-start-read-error "an error line fails the reading" -body {
    ::sizer::lo_start_read "Error: lo_start: vbias ends 2 mV from its final value in the run from off to 0.6 V\n$good" $spec
} -returnCodes error -match glob -result {*ngspice reported 'Error: lo_start: vbias ends 2 mV*}

test lo-start-aim-reading "each change past the aim is listed with its figures past it" -body {
    ::sizer::lo_start::misses [::sizer::lo_start_read $good $spec] $spec
} -result {{lo06_lo02 {settle_lo06_lo02_ns 643.7903}} {lo06_off {settle_lo06_off_ns 667.7012} {overshoot_lo06_off_mv 162.1734}} {lo02_off {overshoot_lo02_off_mv 54.15712}}}

test lo-start-aim-missing "a reading without a figure fails the aim" -body {
    ::sizer::lo_start::misses [dict remove [::sizer::lo_start_read $good $spec] settle_lo02_off_ns] $spec
} -returnCodes error -result {lo_start aim: no value for settle_lo02_off_ns}

test lo-start-aim-garbled "a figure that is not a number fails the aim" -body {
    ::sizer::lo_start::misses [dict replace [::sizer::lo_start_read $good $spec] overshoot_lo06_mv 2.0x] $spec
} -returnCodes error -result {lo_start aim: overshoot_lo06_mv is '2.0x', not a number}

# The schematic ring_mixer at tt, with its final VBIAS against the bias bench
# at the same LO amplitude, which solves the same circuit with a fixed amplitude.
test lo-start-schematic-tt "the schematic settles at tt, at the bias bench's VBIAS for each amplitude" -body {
    set cell [file join $root cells ring_mixer.spice]
    set figures [::sizer::lo_start_read [lo_start_run schematic_tt $cell $sizes] $spec "lo_start test schematic_tt"]
    set ::sizer::command "bin/sizer views spec/ring_mixer.sizes"
    set bias [dict get [::sizer::cells::write $sizes] benches/bias.sp]
    set result {}
    foreach suffix {lo02 lo06} amplitude [::sizer::lo_start::amplitudes $spec] {
        set text [string map [list ".param lo_amp=0.2" ".param lo_amp=$amplitude"] $bias]
        set deck [join [list [lindex [split $text \n] 0] [tt_header] ".include \"$cell\"" [::sizer::deck_body $text] .end] \n]
        set output [::sizer::spice_run [file join $runs bias_$suffix] $deck]
        set vbias [dict get [::sizer::bench_read $output vbias_v "bias run at $amplitude V"] vbias_v]
        set settle [dict get $figures settle_${suffix}_ns]
        puts "schematic tt $suffix: settled in $settle ns, final [dict get $figures vbias_${suffix}_v] V against $vbias V in the bias bench"
        lappend result [near [dict get $figures vbias_${suffix}_v] $vbias 20e-6] [expr {$settle > 0 && $settle < [::sizer::value $sizes bench_lo_run_ns]}]
    }
    set result
} -result {1 1 1 1}

# the twelve-phase mean against a 256-phase DC sweep, at each amplitude near its tt VBIAS
test lo-start-phases "the ring load is within 1 % of a 256-phase sweep at 0.2 V and 0.6 V" -body {
    set bench [split [::sizer::lo_start::deck $sizes $spec] \n]
    set load [lsearch -all -inline -regexp $bench {^(Bphase|Vphase|Xphase)}]
    set mean [lindex [split [lsearch -inline -glob $bench Bring*] =] 1]
    set nx [::sizer::value $sizes ring_nx]
    set weight [expr {4 * [::sizer::value $sizes ring_parallel]}]
    set result {}
    foreach {name level amplitude} {lo02 0.68 0.2 lo06 0.35 0.6} {
        set deck [join [list "ring load check" [tt_header] \
            "Vbias VBIAS 0 $level" "Vamp amp 0 $amplitude" {*}$load \
            "Vphase phase 0 0" "Bsweep base 0 v = $level + $amplitude*sin(v(phase))" "Vsense base junction 0" \
            "Xsweep 0 junction 0 0 npn13G2 Nx=$nx le=0.9u we=0.07u" \
            ".control" "set num_threads=1" "op" \
            "let phases_ua = 1e6*$mean" \
            "set phases_text = \"\$&phases_ua\"" \
            "dc Vphase 0 6.258657 0.0245437" \
            "let swept_ua = 1e6*$weight*mean(i(Vsense))" \
            "echo \"phases_ua = \$phases_text\"" "print swept_ua" ".endc" ".end"] \n]
        set figures [::sizer::bench_read [::sizer::spice_run [file join $runs phases_$name] $deck] {phases_ua swept_ua} "phase check $name"]
        set ratio [expr {[dict get $figures phases_ua] / [dict get $figures swept_ua]}]
        puts "phases $name: [dict get $figures phases_ua] uA against [dict get $figures swept_ua] uA swept, ratio $ratio"
        lappend result [expr {abs($ratio - 1.0) <= 0.01}]
    }
    set result
} -result {1 1}

cleanupTests
