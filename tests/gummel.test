package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizer.tcl]

set cases [file join $root tests cases gummel]
set runs [file join $root build tests gummel]
file delete -force $runs
file mkdir $runs

# the locked corners, until the spec reader gives them
set corner_table {
    tt        {process tt hbt typ res typ cap typ vdd 1.2 temp 27}
    slow_hot  {process ss hbt wcs res wcs cap wcs vdd 1.08 temp 125}
    slow_cold {process ss hbt wcs res wcs cap wcs vdd 1.08 temp -40}
    fast_cold {process ff hbt bcs res bcs cap bcs vdd 1.32 temp -40}
    fast_hot  {process ff hbt bcs res bcs cap bcs vdd 1.32 temp 125}
    sf        {process sf hbt typ res typ cap typ vdd 1.2 temp 27}
    fs        {process fs hbt typ res typ cap typ vdd 1.2 temp 27}
}

proc corner_list {args} {
    global corner_table
    set list {}
    foreach name $args {
        lappend list [dict merge [dict create name $name] [dict get $corner_table $name]]
    }
    return $list
}

proc gummel_extract {corners cache args} {
    return [::sizer::gummel::extract $corners -cache $cache -nx {1 10} -quiet 1 {*}$args]
}

# ngspice runs made by one extraction
proc calls_of {script} {
    set before $::sizer::gummel::calls
    uplevel 1 $script
    return [expr {$::sizer::gummel::calls - $before}]
}

proc copy_models {folder} {
    file delete -force $folder
    file mkdir $folder
    foreach name $::sizer::gummel::model_files {
        file copy [file join [::sizer::gummel::kit_models] $name] $folder
    }
    return $folder
}

proc append_line {path line} {
    set channel [open $path a]
    puts $channel $line
    close $channel
}

proc text_of {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# the cache

set cache [file join $runs cache]
set first_calls [calls_of {set first [gummel_extract [corner_list tt slow_hot] $cache]}]

test gummel-cache-first-run {a first run sweeps each corner once} -body {
    list $first_calls [dict keys $first] [file exists [file join $cache gummel tt.dict]] [file exists [file join $cache gummel slow_hot.dict]]
} -result {2 {tt slow_hot} 1 1}

test gummel-cache-second-run {a second run reads every corner back without ngspice} -body {
    set calls [calls_of {set second [gummel_extract [corner_list tt slow_hot] $cache]}]
    list $calls [expr {$second eq $first}]
} -result {0 1}

test gummel-cache-model-change {a changed model file invalidates every corner that reads it} -body {
    set models [copy_models [file join $runs models]]
    set copied [file join $runs cache_models]
    file delete -force $copied
    file mkdir $copied
    file copy [file join $cache gummel] [file join $copied gummel]
    set same [calls_of {gummel_extract [corner_list tt slow_hot] $copied -models $models}]
    append_line [file join $models sg13g2_hbt_mod.lib] "* changed copy"
    set changed [calls_of {gummel_extract [corner_list tt slow_hot] $copied -models $models}]
    set again [calls_of {gummel_extract [corner_list tt slow_hot] $copied -models $models}]
    append_line [file join $models cornerHBT.lib] "* changed copy"
    set corner_file [calls_of {gummel_extract [corner_list tt] $copied -models $models}]
    list $same $changed $again $corner_file
} -result {0 2 0 1}

test gummel-cache-model-copy-is-read {the sweep reads the model files of the folder it is given} -body {
    set models [copy_models [file join $runs models_scaled]]
    set path [file join $models sg13g2_hbt_mod.lib]
    set text [text_of $path]
    set count [regsub -all {is = '4\.81E-17\*} $text {is = '9.62E-17*} text]
    write_text $path $text
    set scaled [gummel_extract [corner_list tt] [file join $runs cache_scaled] -models $models]
    set kit [gummel_extract [corner_list tt] $cache]
    # IS doubled moves VBE by nf VT ln 2 = 1.018 x 25.865 mV x 0.6931 = 18.25 mV
    set shift [expr {([::sizer::gummel::vbe_at $kit tt 10 1e-5] - [::sizer::gummel::vbe_at $scaled tt 10 1e-5]) * 1e3}]
    list [expr {$count > 0}] [near $shift 18.25 0.2]
} -result {1 1}

test gummel-cache-temperature {a changed corner temperature invalidates that corner only} -body {
    set warmer [corner_list tt slow_hot]
    lset warmer 0 [dict replace [lindex $warmer 0] temp 28]
    set changed [calls_of {set data [gummel_extract $warmer $cache]}]
    set back [calls_of {gummel_extract [corner_list tt slow_hot] $cache}]
    list $changed [dict get $data tt temp] $back
} -result {1 28 1}

test gummel-cache-garbled-entry {a garbled cache entry is swept again, not read} -body {
    write_text [file join $cache gummel slow_hot.dict] "key \{unbalanced"
    set calls [calls_of {set data [gummel_extract [corner_list slow_hot] $cache]}]
    list $calls [expr {[dict get $data slow_hot] eq [dict get $first slow_hot]}]
} -result {1 1}

test gummel-cache-short-entry {a cache entry of the right key with a table cut short is swept again} -body {
    set path [file join $cache gummel slow_hot.dict]
    set entry [text_of $path]
    dict set entry data ring 10 ib [lrange [dict get $entry data ring 10 ib] 0 end-1]
    write_text $path $entry
    set calls [calls_of {set data [gummel_extract [corner_list slow_hot] $cache]}]
    list $calls [llength [dict get $data slow_hot ring 10 ib]]
} -result {1 141}

# hand checks at tt and 27 C
#
# From the kit's npn13G2 model: IS = 4.81e-17 x Nx/4 x vbic_is (vbic_is = 1 in hbt_typ),
# NF = 1.018, and the base-width modulation q1 = 1 + qje/VER with VER = 5.3 and qje the
# emitter depletion charge of PE = 0.92, ME = 0.12 (below FC x PE = 0.736 V). VT at 300.15 K
# is 25.865 mV. Without q1 the diode law reads about 3 mV low at 1 uA.

test gummel-hand-model-values {the kit's model holds the values the hand check uses} -body {
    set text [text_of [file join [::sizer::gummel::kit_models] sg13g2_hbt_mod.lib]]
    set corner_text [text_of [file join [::sizer::gummel::kit_models] cornerHBT.lib]]
    regexp {\.LIB hbt_typ\n(.*?)\.ENDL hbt_typ} $corner_text -> typical
    set found {}
    foreach pattern {
        {is = '4\.81E-17\*\(Nx\*0\.25\)\*vbic_is'}
        {nf = 1\.018\n}
        {ver = 5\.3\n}
        {pe = 0\.92\n}
        {me = 0\.12\n}
        {fc = 0\.80\n}
        {tnom = 27\n}
    } {
        lappend found [regexp -- $pattern $text]
    }
    lappend found [regexp {\.param vbic_is = 1\.0\n} $typical]
} -result {1 1 1 1 1 1 1 1}

proc hand_vbe {nx current} {
    set saturation [expr {4.81e-17 * $nx * 0.25}]
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set vbe 0.7
    for {set pass 0} {$pass < 20} {incr pass} {
        set charge [expr {0.92 * (1 - pow(1 - $vbe / 0.92, 1 - 0.12)) / (1 - 0.12)}]
        set q1 [expr {1 + $charge / 5.3}]
        set vbe [expr {1.018 * $thermal * log($current * $q1 / $saturation + 1)}]
    }
    return $vbe
}

test gummel-hand-vbe {VBE of the forward sweep at 1 uA against the diode law within 2 mV} -body {
    set data [gummel_extract [corner_list tt] $cache]
    set result {}
    foreach nx {1 10} {
        # 1 uA over Nx x 0.063 um2
        set density [expr {1e-6 / ($nx * 0.063)}]
        set swept [::sizer::gummel::vbe_at $data tt $nx $density]
        lappend result [near $swept [hand_vbe $nx 1e-6] 0.002]
    }
    set result
} -result {1 1}

# the plain law VT ln(IC / IS) leaves out NF and the base charge q1 and reads about 3.3 mV low,
# so this case, as the issue states it, is kept as a listed miss beside the full law above
test gummel-hand-vbe-plain {VBE of the forward sweep at 1 uA against VT ln(IC / IS) within 2 mV} -body {
    set data [gummel_extract [corner_list tt] $cache]
    set thermal [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set result {}
    foreach nx {1 10} {
        set density [expr {1e-6 / ($nx * 0.063)}]
        set swept [::sizer::gummel::vbe_at $data tt $nx $density]
        lappend result [near $swept [expr {$thermal * log(1e-6 / (4.81e-17 * $nx * 0.25))}] 0.002]
    }
    set result
} -result {1 1}

set direct_deck [text_of [file join $cases ring_base.sp]]
set direct [::sizer::gummel::run [list [file join $runs ring_base] $direct_deck {}]]
set direct_output [lindex $direct 1]

proc direct_value {name} {
    global direct_output
    if {![regexp -line "^$name = (\\S+)\$" $direct_output -> value] || ![string is double -strict $value]} {
        error "no $name in the direct run"
    }
    return $value
}

test gummel-hand-ring-point {ring-condition base current between grid points against a direct run} -body {
    set data [gummel_extract [corner_list tt] $cache]
    set swept [::sizer::gummel::ring_base_current $data tt 10 0.6425 0]
    set ratio [expr {$swept / [direct_value point_ib]}]
    near $ratio 1 0.005
} -result 1

test gummel-hand-ring-mean {mean ring base current over 64 phases against a direct phase sweep} -body {
    set data [gummel_extract [corner_list tt] $cache]
    set swept [::sizer::gummel::ring_base_current $data tt 10 0.64 0.2 64]
    set ratio [expr {$swept / [direct_value mean_ib]}]
    list [near $ratio 1 0.005] [expr {[direct_value phases] == 64}]
} -result {1 1}

# corner handling

proc cold_over_hot {order folder} {
    set data [gummel_extract [corner_list {*}$order] $folder]
    set coldest ""
    set hottest ""
    dict for {name corner} $data {
        set temp [dict get $corner temp]
        if {$coldest eq "" || $temp < [dict get $data $coldest temp]} { set coldest $name }
        if {$hottest eq "" || $temp > [dict get $data $hottest temp]} { set hottest $name }
    }
    set cold [::sizer::gummel::vbe_at $data $coldest 10 1e-4]
    set hot [::sizer::gummel::vbe_at $data $hottest 10 1e-4]
    return [list $coldest $hottest [expr {$cold > $hot + 0.1}] $data]
}

test gummel-corner-order {the coldest corner has the higher VBE with the corners in either order} -body {
    set forward [cold_over_hot {slow_cold fast_hot} [file join $runs order_forward]]
    set reverse [cold_over_hot {fast_hot slow_cold} [file join $runs order_reverse]]
    set same [expr {[dict remove [dict get [lindex $forward 3] slow_cold] entry] eq [dict remove [dict get [lindex $reverse 3] slow_cold] entry]}]
    list {*}[lrange $forward 0 2] {*}[lrange $reverse 0 2] $same [dict keys [lindex $reverse 3]]
} -result {slow_cold fast_hot 1 slow_cold fast_hot 1 1 {fast_hot slow_cold}}

test gummel-corner-sections {each corner reads its own HBT section and temperature} -body {
    set data [gummel_extract [corner_list tt slow_hot] $cache]
    list [dict get $data tt hbt] [dict get $data tt temp] [dict get $data slow_hot hbt] [dict get $data slow_hot temp]
} -result {hbt_typ 27 hbt_wcs 125}

# bad input and failed runs

test gummel-density-above-sweep {a density above the swept range fails} -body {
    ::sizer::gummel::vbe_at $first tt 10 1e3
} -returnCodes error -match glob -result {*outside the swept*}

# the top of the forward table for Nx 10, as a density
set top_density [expr {[lindex [dict get $first tt forward 10 ic] end] / (10 * 0.063)}]

test gummel-density-at-top {the density of the last swept point reads the last VBE} -body {
    near [::sizer::gummel::vbe_at $first tt 10 $top_density] 1.0 1e-9
} -result 1

test gummel-density-past-top {a density just past the last swept point fails} -body {
    ::sizer::gummel::vbe_at $first tt 10 [expr {$top_density * 1.001}]
} -returnCodes error -match glob -result {*outside the swept*}

test gummel-density-below-sweep {a density below the swept range fails} -body {
    ::sizer::gummel::vbe_at $first tt 10 1e-12
} -returnCodes error -match glob -result {*outside the swept*}

test gummel-nx-not-swept {an Nx left out of the sweep fails} -body {
    ::sizer::gummel::vbe_at $first tt 5 1e-4
} -returnCodes error -match glob -result {*no forward table for Nx 5*}

test gummel-ring-outside-sweep {an LO swing past the swept VBE fails} -body {
    ::sizer::gummel::ring_base_current $first tt 10 0.9 0.2
} -returnCodes error -match glob -result {*outside the swept 0.300000 to 1.000000 V*}

test gummel-ring-at-sweep-top {an LO swing reaching the last swept VBE reads} -body {
    expr {[::sizer::gummel::ring_base_current $first tt 10 0.8 0.2 4] > 0}
} -result 1

test gummel-ring-past-sweep-top {an LO swing just past the last swept VBE fails} -body {
    ::sizer::gummel::ring_base_current $first tt 10 0.8001 0.2 4
} -returnCodes error -match glob -result {*VBE 1.0001 V lies outside*}

test gummel-missing-model-folder {a missing model folder fails} -body {
    gummel_extract [corner_list tt] [file join $runs cache_nokit] -models [file join $runs nokit]
} -returnCodes error -match glob -result {*no model folder*nokit}

test gummel-missing-model-file {a model folder without a listed file fails} -body {
    set models [copy_models [file join $runs models_short]]
    file delete [file join $models sg13g2_hbt_mod.lib]
    gummel_extract [corner_list tt] [file join $runs cache_short] -models $models
} -returnCodes error -match glob -result {*sg13g2_hbt_mod.lib is missing*}

test gummel-unknown-hbt-corner {an HBT corner the kit does not have fails} -body {
    gummel_extract [list {name tt hbt nokit temp 27}] [file join $runs cache_nokit]
} -returnCodes error -match glob -result {*HBT corner 'nokit'*}

test gummel-nx-out-of-range {Nx of 0 and 11 fail} -body {
    set result {}
    foreach nx {0 11} {
        catch {::sizer::gummel::extract [corner_list tt] -nx $nx -quiet 1} message
        lappend result [string match "*Nx '$nx' is not a whole number from 1 to 10" $message]
    }
    set result
} -result {1 1}

set corner [::sizer::gummel::corner_settings [lindex [corner_list tt] 0]]
set sweep [::sizer::gummel::sweep [::sizer::gummel::options {-nx {1 10}}]]
set deck [::sizer::gummel::deck $corner $sweep]
set model_paths {}
foreach name $::sizer::gummel::model_files { lappend model_paths [file join [::sizer::gummel::kit_models] $name] }

test gummel-failed-run {an ngspice run with a planted error fails with its run folder} -body {
    set planted [string map {"npn13G2 Nx=10" "npn13G2_nokit Nx=10"} $deck]
    ::sizer::gummel::run [list [file join $runs planted] $planted $model_paths]
} -returnCodes error -match glob -result {*ngspice run in */build/tests/gummel/planted failed*unknown subckt*}

test gummel-missing-vector-run {a run that cannot write a vector fails} -body {
    set planted [string map {"wrdata table.txt i(vrb1)" "wrdata table.txt i(vnokit)"} $deck]
    ::sizer::gummel::run [list [file join $runs planted_vector] $planted $model_paths]
} -returnCodes error -match glob -result {*ngspice run in */build/tests/gummel/planted_vector*}

set table_path [file join $cache runs gummel tt table.txt]
set table_text [text_of $table_path]

proc table_copy {name text} {
    global runs
    set path [file join $runs $name.txt]
    write_text $path $text
    return $path
}

test gummel-table-reads {the table of a run reads back whole} -body {
    set table [::sizer::gummel::read_table $table_path [::sizer::gummel::columns $sweep] $sweep]
    list [dict size $table] [llength [dict get $table i(vfc10)]]
} -result {10 141}

test gummel-garbled-line {a garbled number in the table fails with its line} -body {
    set lines [split $table_text \n]
    lset lines 49 [regsub {e-} [lindex $lines 49] {.5e-}]
    ::sizer::gummel::read_table [table_copy garbled [join $lines \n]] [::sizer::gummel::columns $sweep] $sweep
} -returnCodes error -match glob -result {*garbled.txt line 50: * is not a number}

test gummel-short-line {a line missing a number fails} -body {
    set lines [split $table_text \n]
    lset lines 20 [lrange [lindex $lines 20] 0 end-1]
    ::sizer::gummel::read_table [table_copy short_line [join $lines \n]] [::sizer::gummel::columns $sweep] $sweep
} -returnCodes error -match glob -result {*short_line.txt line 21: * is not 11 numbers}

test gummel-missing-row {a table short of a row fails} -body {
    set lines [split [string trimright $table_text] \n]
    ::sizer::gummel::read_table [table_copy missing_row [join [lrange $lines 0 end-1] \n]] [::sizer::gummel::columns $sweep] $sweep
} -returnCodes error -match glob -result {*holds 140 rows, not 141}

test gummel-missing-vector {a table without an asked vector fails} -body {
    set text [string map {i(vfc10) i(vnokit)} $table_text]
    ::sizer::gummel::read_table [table_copy missing_vector $text] [::sizer::gummel::columns $sweep] $sweep
} -returnCodes error -match glob -result {*has no vector i(vfc10)}

test gummel-missing-table {a run folder without its table fails} -body {
    ::sizer::gummel::read_table [file join $runs nokit table.txt] [::sizer::gummel::columns $sweep] $sweep
} -returnCodes error -match glob -result {*no table*}

cleanupTests
