package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizer.tcl]

set cases [file join $root tests cases inductor]
set runs [file join $root build tests inductor]
set stack [::sizer::inductor::read_stack [::sizer::inductor::stack_path]]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc case_lines {name} {
    set lines {}
    foreach line [split [read_text [file join $::cases $name]] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} { continue }
        lappend lines $line
    }
    return $lines
}

proc relative {value target} {
    expr {abs($value / $target - 1.0)}
}

proc word {number} {
    string map {. p} [format %g $number]
}

set hand [dict create {*}[join [case_lines hand_q.txt]]]
set geometries {}
foreach line [case_lines geometries.txt] {
    lassign $line d w
    lappend geometries [::sizer::inductor::checked d_um $d w_um $w]
}

# the PCells drawn once for the estimate and box tests
set estimates [dict create]
foreach geometry $geometries {
    set key [dict get $geometry d_um]/[dict get $geometry w_um]
    dict set estimates $key [::sizer::inductor::pcell_estimate $geometry [file join $runs pcell]]
}

proc estimate {d w} {
    dict get $::estimates $d/$w
}

proc parts {d w} {
    ::sizer::inductor::elements [::sizer::inductor::checked d_um $d w_um $w] $::stack
}

# the current-sheet turn against the modified Wheeler expression
foreach geometry $geometries {
    set d [dict get $geometry d_um]
    set w [dict get $geometry w_um]
    test inductor-wheeler-d[word $d]-w[word $w] "the turn at d $d um and w $w um is within 10 % of the modified Wheeler expression" -body {
        set found [parts $d $w]
        set off [relative [dict get $found turn_h] [dict get $found wheeler_h]]
        if {$off > 0.10} {
            error "current sheet [format %.2f [expr {1e12 * [dict get $found turn_h]}]] pH, Wheeler [format %.2f [expr {1e12 * [dict get $found wheeler_h]}]] pH, [format %.1f [expr {100 * $off}]] % apart"
        }
        return ok
    } -result ok
}

# The kit's lEstim describes the turn without its leads at the default size; rEstim is held against
# the whole resistance from pin to pin, as the PCell draws the leads between the pins and the turn.
foreach {d w} {15.48 2 40 2} {
    test inductor-lestim-d[word $d] "the turn at d $d um is within 10 % of the PCell's lEstim" -body {
        set kit [dict get [estimate $d $w] lEstim]
        set model [dict get [parts $d $w] turn_h]
        if {[relative $model $kit] > 0.10} {
            error "model [format %.2f [expr {1e12 * $model}]] pH, lEstim [format %.2f [expr {1e12 * $kit}]] pH"
        }
        return ok
    } -result ok

    test inductor-restim-d[word $d] "the resistance from pin to pin at d $d um is within 10 % of the PCell's rEstim" -body {
        set kit [dict get [estimate $d $w] rEstim]
        set model [dict get [parts $d $w] dc_ohm]
        if {[relative $model $kit] > 0.10} {
            error "model [format %.4f $model] ohm, rEstim [format %.4f $kit] ohm, [format %.1f [expr {100 * ($model / $kit - 1)}]] %"
        }
        return ok
    } -result ok
}

test inductor-box "the model's box, d + 2 w + 60.02 um, is the PCell's box at every geometry" -body {
    set wrong {}
    foreach geometry $geometries {
        set d [dict get $geometry d_um]
        set w [dict get $geometry w_um]
        set drawn [dict get [estimate $d $w] box_um]
        set model [dict get [parts $d $w] box_um]
        if {abs($drawn - $model) > 0.005} { lappend wrong "$d/$w: $model against $drawn" }
    }
    join $wrong {; }
} -result {}

# Q from an AC run against the hand calculation
test inductor-q-hand "the AC run's Q, reactance and resistance at 78 GHz are within 3 % of the hand calculation" -body {
    set geometry [::sizer::inductor::checked d_um [dict get $hand d_um] w_um [dict get $hand w_um] \
        frequency_ghz [dict get $hand frequency_ghz]]
    set found [::sizer::inductor::q_run $geometry $stack [file join $runs q]]
    set wrong {}
    foreach key {q reactance resistance} {
        if {[relative [dict get $found $key] [dict get $hand $key]] > 0.03} {
            lappend wrong "$key [dict get $found $key] against [dict get $hand $key]"
        }
    }
    join $wrong {; }
} -result {}

test inductor-q-garbled "a Q run whose figure is not a number fails" -body {
    ::sizer::bench_read [read_text [file join $cases q_garbled.txt]] {q reactance resistance} "inductor: Q run"
} -returnCodes error -result {inductor: Q run: line 'q = 2O.99' holds no number}

# skin effect on both sides of the depth where the rise starts
test inductor-skin-low "at 0.1 GHz the resistance is the dc value" -body {
    set found [::sizer::inductor::elements [::sizer::inductor::checked frequency_ghz 0.1] $stack]
    expr {[dict get $found ac_ohm] == [dict get $found dc_ohm]}
} -result 1

test inductor-skin-high "at 78 GHz the resistance is 1.833 times the dc value" -body {
    set found [parts 15.48 2]
    format %.3f [expr {[dict get $found ac_ohm] / [dict get $found dc_ohm]}]
} -result 1.833

test inductor-oxide-series "two dielectrics in series give 4.427 aF a square um under 12.3 um" -body {
    lassign [::sizer::inductor::area_capacitance [::sizer::inductor::read_stack [file join $cases itf_two_layers.itf]]] farad height
    list [format %.3f [expr {$farad * 1e18}]] [format %.1f $height]
} -result {4.427 12.3}

# limits of the geometry
test inductor-d-least "d at the PCell's smallest, 14.76 um for w 2 um, is taken" -body {
    dict get [::sizer::inductor::checked d_um 14.76] d_um
} -result 14.76

test inductor-d-below "d of 14.75 um, just under the PCell's smallest, is refused" -body {
    ::sizer::inductor::checked d_um 14.75
} -returnCodes error -result {inductor: d of 14.75 um is below 14.76 um, where the PCell draws a larger turn}

test inductor-w-below "w of 1.99 um is refused" -body {
    ::sizer::inductor::checked w_um 1.99
} -returnCodes error -result {inductor: w_um of 1.99 is outside 2.0 to 30.0}

test inductor-turns "two turns are refused" -body {
    ::sizer::inductor::checked turns 2
} -returnCodes error -result {inductor: turns of 2 is outside 1 to 1}

test inductor-grid "d off the 0.01 um grid is refused" -body {
    ::sizer::inductor::checked d_um 15.485
} -returnCodes error -result {inductor: d of 15.485 um is off the PCell's 0.01 um grid}

test inductor-word-garbled "a geometry that is not d/w is refused" -body {
    ::sizer::inductor::parse_geometry 15.48x2 78
} -returnCodes error -result {inductor: '15.48x2' is not d/w in um}

# faults of the stack
test inductor-itf-missing "a missing ITF fails" -body {
    ::sizer::inductor::read_stack [file join $cases nokit.itf]
} -returnCodes error -match glob -result {inductor: no ITF at *nokit.itf}

test inductor-itf-no-metal "an ITF without TopMetal2 fails" -body {
    ::sizer::inductor::read_stack [file join $cases itf_no_metal.itf]
} -returnCodes error -match glob -result {inductor: *itf_no_metal.itf has no TopMetal2}

test inductor-itf-bad-number "a letter in TopMetal2's sheet resistance fails" -body {
    ::sizer::inductor::read_stack [file join $cases itf_bad_number.itf]
} -returnCodes error -match glob -result {inductor: *itf_bad_number.itf: TopMetal2 has no number for RPSQ}

test inductor-itf-garbled "a dielectric line without its closing brace fails" -body {
    ::sizer::inductor::read_stack [file join $cases itf_garbled.itf]
} -returnCodes error -match glob -result {inductor: *itf_garbled.itf: cannot read 'DIELECTRIC oxTopMetal1*'}

test inductor-itf-no-dielectric "an ITF with nothing under TopMetal2 fails" -body {
    ::sizer::inductor::read_stack [file join $cases itf_no_dielectric.itf]
} -returnCodes error -match glob -result {inductor: *itf_no_dielectric.itf has no dielectric under TopMetal2}

# faults of the PCell script's output
test inductor-estimate-missing "an output without rEstim fails" -body {
    ::sizer::inductor::read_estimate [read_text [file join $cases estimate_missing.txt]]
} -returnCodes error -result {inductor: the PCell script printed no rEstim}

test inductor-estimate-garbled "an rEstim with a unit the reader does not know fails" -body {
    ::sizer::inductor::read_estimate [read_text [file join $cases estimate_garbled.txt]]
} -returnCodes error -result {inductor: '577.7mohm' is not a number with a unit prefix}

test inductor-estimate-twice "an lEstim printed twice fails" -body {
    ::sizer::inductor::read_estimate [read_text [file join $cases estimate_twice.txt]]
} -returnCodes error -result {inductor: the PCell script printed lEstim twice}

# the committed models are what their first lines' commands write
foreach model [lsort [glob -directory [file join $root models] *.lib]] {
    test inductor-model-current-[file rootname [file tail $model]] "models/[file tail $model] is rewritten unchanged by the command on its first line" -body {
        set first [lindex [split [read_text $model] \n] 0]
        if {![regexp {^\* made by bin/sizer inductor (\S+) (.+)$} $first -> target words]} {
            error "first line '$first' names no inductor command"
        }
        set fresh [file join $runs model.lib]
        file mkdir $runs
        exec tclsh [file join $root bin sizer] inductor $fresh {*}$words
        set expected [string map [list "inductor $fresh " "inductor $target "] [read_text $fresh]]
        expr {$expected eq [read_text $model]}
    } -result 1
}
