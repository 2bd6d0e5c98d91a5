package require sha256

namespace eval ::sizer::gummel {
    variable calls 0

    # the files a sweep reads, in the kit's ngspice model folder
    variable model_files {cornerHBT.lib sg13g2_hbt_mod.lib}
    variable sections {hbt_typ hbt_wcs hbt_bcs}

    # npn13G2 emitter of one Nx, 0.07 um by 0.9 um
    variable emitter_um2 0.063

    variable defaults {
        -nx {1 2 3 4 5 6 7 8 9 10}
        -start 0.3
        -stop 1.0
        -step 0.005
        -workers 2
        -cache ""
        -models ""
        -quiet 0
    }

    # raise this when the layout of a cache entry changes
    variable format 1

    variable error_pattern {^\s*((Error|ERROR|Fatal|FATAL)\M|error:)|simulation\(s\) aborted|Timestep too small|no such (vector|variable|command)|is not a valid .* line|^Undefined parameter|Unable to open input file|^Too (few|many) parameters for subcircuit|[Cc]ould not find|[Uu]nknown subckt}
}

proc ::sizer::gummel::kit_models {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        ::sizer::fail "gummel: PDK_ROOT is not set"
    }
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
}

proc ::sizer::gummel::options {arguments} {
    variable defaults
    if {[llength $arguments] % 2} {
        ::sizer::fail "gummel: options come in pairs, not '$arguments'"
    }
    set settings $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            ::sizer::fail "gummel: unknown option $name (known: [join [dict keys $defaults] {, }])"
        }
        dict set settings $name $value
    }

    lassign [dict get $::sizer::devices npn13G2 nx] low high
    set nx_list [dict get $settings -nx]
    if {[llength $nx_list] == 0} {
        ::sizer::fail "gummel: no Nx given"
    }
    foreach nx $nx_list {
        if {![string is integer -strict $nx] || $nx < $low || $nx > $high} {
            ::sizer::fail "gummel: Nx '$nx' is not a whole number from $low to $high"
        }
    }
    dict set settings -nx [lsort -integer -unique $nx_list]

    foreach name {-start -stop -step} {
        if {![string is double -strict [dict get $settings $name]]} {
            ::sizer::fail "gummel: $name '[dict get $settings $name]' is not a number"
        }
    }
    dict with settings {
        if {${-step} <= 0 || ${-start} >= ${-stop}} {
            ::sizer::fail "gummel: sweep ${-start} to ${-stop} V in steps of ${-step} V is empty"
        }
        set span [expr {(${-stop} - ${-start}) / ${-step}}]
        if {abs($span - round($span)) > 1e-6} {
            ::sizer::fail "gummel: ${-step} V steps do not divide ${-start} to ${-stop} V"
        }
        if {![string is integer -strict ${-workers}] || ${-workers} < 1} {
            ::sizer::fail "gummel: -workers '${-workers}' is not a positive whole number"
        }
    }

    if {[dict get $settings -cache] eq ""} {
        dict set settings -cache [file join $::sizer::root build cache]
    }
    if {[dict get $settings -models] eq ""} {
        dict set settings -models [kit_models]
    }
    dict set settings -cache [file normalize [dict get $settings -cache]]
    dict set settings -models [file normalize [dict get $settings -models]]
    return $settings
}

proc ::sizer::gummel::sweep {settings} {
    set start [dict get $settings -start]
    set stop [dict get $settings -stop]
    set step [dict get $settings -step]
    set points [expr {round(($stop - $start) / $step) + 1}]
    return [dict create start $start stop $stop step $step points $points nx [dict get $settings -nx]]
}

# corner fields the sweep reads; the spec reader may give hbt as wcs or hbt_wcs
proc ::sizer::gummel::corner_settings {corner} {
    variable sections
    foreach key {name temp} {
        if {![dict exists $corner $key]} {
            ::sizer::fail "gummel: corner '$corner' has no $key"
        }
    }
    set name [dict get $corner name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        ::sizer::fail "gummel: corner name '$name' is not a plain word"
    }
    set temp [dict get $corner temp]
    if {![string is double -strict $temp] || $temp < -55 || $temp > 175} {
        ::sizer::fail "gummel: corner $name: temperature '$temp' is not a number from -55 to 175 C"
    }
    set hbt typ
    if {[dict exists $corner hbt] && [dict get $corner hbt] ne ""} {
        set hbt [dict get $corner hbt]
    }
    if {![string match hbt_* $hbt]} { set hbt hbt_$hbt }
    if {$hbt ni $sections} {
        ::sizer::fail "gummel: corner $name: HBT corner '[dict get $corner hbt]' is not one of [join $sections {, }]"
    }
    set vdd ""
    if {[dict exists $corner vdd]} { set vdd [dict get $corner vdd] }
    return [dict create name $name hbt $hbt temp $temp vdd $vdd]
}

proc ::sizer::gummel::model_hashes {folder} {
    variable model_files
    if {![file isdirectory $folder]} {
        ::sizer::fail "gummel: no model folder $folder"
    }
    set hashes {}
    foreach name $model_files {
        set path [file join $folder $name]
        if {![file isfile $path] || ![file readable $path]} {
            ::sizer::fail "gummel: model file $path is missing or unreadable"
        }
        dict set hashes $name [::sha2::sha256 -hex -filename $path]
    }
    return $hashes
}

# One deck sweeps every Nx at once: ring devices with collector and emitter at 0 V,
# and diode-connected devices as in the replica, all on the swept base node.
proc ::sizer::gummel::deck {corner sweep} {
    set lines [list "gummel sweep of npn13G2 at corner [dict get $corner name]"]
    lappend lines ".lib cornerHBT.lib [dict get $corner hbt]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines "vbase base 0 dc [dict get $sweep start]"
    foreach nx [dict get $sweep nx] {
        lappend lines "" "* ring device, Nx $nx"
        lappend lines "vrb$nx base rb$nx dc 0" "vrc$nx rc$nx 0 dc 0" "vre$nx re$nx 0 dc 0"
        lappend lines "xr$nx rc$nx rb$nx re$nx 0 npn13G2 Nx=$nx"
        lappend lines "* forward device, Nx $nx"
        lappend lines "vfb$nx base fb$nx dc 0" "vfc$nx base fc$nx dc 0"
        lappend lines "xf$nx fc$nx fb$nx 0 0 npn13G2 Nx=$nx"
    }
    lappend lines "" ".control" "set num_threads=1" "set wr_vecnames" "set wr_singlescale"
    lappend lines "option numdgt=15"
    lappend lines "dc vbase [dict get $sweep start] [dict get $sweep stop] [dict get $sweep step]"
    lappend lines "wrdata table.txt [join [columns $sweep] { }]"
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# The supply is left out of the key because no supply enters these sweeps.
proc ::sizer::gummel::key {corner sweep hashes} {
    variable format
    set text [list format $format corner [dict remove $corner vdd] sweep $sweep models $hashes deck [deck $corner $sweep]]
    return [::sha2::sha256 -hex $text]
}

proc ::sizer::gummel::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ngspice runs, at most `workers` at a time, each in its own folder.
# jobs is a flat list of folder, deck text and the files copied beside the deck.
proc ::sizer::gummel::run {jobs {workers 2}} {
    variable calls
    variable state
    global env

    set init [file join [file dirname [kit_models]] .spiceinit]
    if {![file isfile $init]} {
        ::sizer::fail "gummel: the kit's .spiceinit is missing"
    }
    if {[auto_execok ngspice] eq ""} {
        ::sizer::fail "gummel: ngspice is not installed"
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        ::sizer::fail "gummel: '$workers' is not a positive count of workers"
    }

    array unset state
    set pending $jobs
    set active 0
    set failures {}
    set outputs [dict create]
    while {[llength $pending] || $active} {
        while {$active < $workers && [llength $pending] && ![llength $failures]} {
            set pending [lassign $pending folder text files]
            file delete -force $folder
            file mkdir $folder
            file copy -force $init [file join $folder .spiceinit]
            foreach path $files {
                file copy -force $path $folder
            }
            ::sizer::emit [file join $folder deck.sp] $text

            # the child takes the folder and PDK at the moment it starts
            set saved [array get env PDK]
            set env(PDK) ihp-sg13g2
            set here [pwd]
            cd $folder
            try {
                set channel [open |[list ngspice -b deck.sp 2>@1] r]
            } finally {
                cd $here
                if {$saved eq ""} { unset env(PDK) } else { array set env $saved }
            }
            incr calls
            incr active
            fconfigure $channel -blocking 0
            set state($channel) [dict create folder $folder output ""]
            fileevent $channel readable [list ::sizer::gummel::collect $channel]
        }
        if {$active == 0} { break }
        vwait ::sizer::gummel::finished
        set channel $::sizer::gummel::finished
        incr active -1
        set folder [dict get $state($channel) folder]
        set output [dict get $state($channel) output]
        set status [dict get $state($channel) status]
        unset state($channel)

        set log [open [file join $folder run.log] w]
        puts -nonewline $log $output
        close $log
        if {$status ne ""} {
            set cause [lsearch -inline -regexp [split $output \n] $::sizer::gummel::error_pattern]
            lappend failures "gummel: ngspice run in $folder failed with $status ([string trim $cause]); see run.log"
            continue
        }
        foreach line [split $output \n] {
            if {[regexp -- $::sizer::gummel::error_pattern $line]} {
                lappend failures "gummel: ngspice run in $folder reported '[string trim $line]'"
                break
            }
        }
        dict set outputs $folder $output
    }
    if {[llength $failures]} {
        ::sizer::fail [lindex $failures 0]
    }
    return $outputs
}

proc ::sizer::gummel::collect {channel} {
    variable state
    dict append state($channel) output [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set status ""
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status "exit status [lindex $code 2]"
        } else {
            set status [string trim $message]
        }
    }
    dict set state($channel) status $status
    set ::sizer::gummel::finished $channel
}

# the wrdata table of a run, every line a full row of finite numbers on the swept grid
proc ::sizer::gummel::read_table {path columns sweep} {
    if {![file isfile $path]} {
        ::sizer::fail "gummel: no table $path"
    }
    set lines [split [string trimright [read_text $path]] \n]
    set header [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    set wanted [string tolower [list v-sweep {*}$columns]]
    if {$header ne $wanted} {
        foreach name $wanted {
            if {$name ni $header} {
                ::sizer::fail "gummel: $path has no vector $name"
            }
        }
        ::sizer::fail "gummel: $path: header '[string trim [lindex $lines 0]]' is not the one asked for"
    }
    set rows [lrange $lines 1 end]
    set points [dict get $sweep points]
    if {[llength $rows] != $points} {
        ::sizer::fail "gummel: $path holds [llength $rows] rows, not $points"
    }

    set table [dict create]
    set width [llength $wanted]
    set number 1
    foreach line $rows {
        incr number
        if {![string is list $line] || [llength $line] != $width} {
            ::sizer::fail "gummel: $path line $number: '$line' is not $width numbers"
        }
        foreach name $wanted text $line {
            if {![string is double -strict $text] || [catch {expr {double($text)}} value] || abs($value) > 1e30} {
                ::sizer::fail "gummel: $path line $number: '$text' for $name is not a number"
            }
        }
        set expected [expr {[dict get $sweep start] + ($number - 2) * [dict get $sweep step]}]
        if {abs([lindex $line 0] - $expected) > 1e-6} {
            ::sizer::fail "gummel: $path line $number: sweep value [lindex $line 0] where $expected was asked"
        }
        foreach name [lrange $wanted 1 end] text [lrange $line 1 end] {
            dict lappend table $name $text
        }
    }
    return $table
}

# currents are into the terminal, in A
proc ::sizer::gummel::tables {table sweep} {
    set vbe {}
    for {set index 0} {$index < [dict get $sweep points]} {incr index} {
        lappend vbe [format %.6f [expr {[dict get $sweep start] + $index * [dict get $sweep step]}]]
    }
    set ring [dict create]
    set forward [dict create]
    foreach nx [dict get $sweep nx] {
        set ic {}
        set ie {}
        foreach collector [dict get $table i(vrc$nx)] emitter [dict get $table i(vre$nx)] {
            lappend ic [expr {-$collector}]
            lappend ie [expr {-$emitter}]
        }
        dict set ring $nx [dict create vbe $vbe ib [dict get $table i(vrb$nx)] ic $ic ie $ie]
        dict set forward $nx [dict create vbe $vbe ic [dict get $table i(vfc$nx)] ib [dict get $table i(vfb$nx)]]
    }
    return [list $ring $forward]
}

proc ::sizer::gummel::columns {sweep} {
    set columns {}
    foreach nx [dict get $sweep nx] {
        foreach source [list vrb$nx vrc$nx vre$nx vfb$nx vfc$nx] {
            lappend columns "i($source)"
        }
    }
    return $columns
}

# an entry of another key or of a broken layout is swept again
proc ::sizer::gummel::cache_read {path key sweep} {
    if {![file isfile $path]} { return "" }
    set text [read_text $path]
    if {![string is list $text] || [llength $text] % 2 || ![dict exists $text key] || ![dict exists $text data]} {
        return ""
    }
    if {[dict get $text key] ne $key} { return "" }
    set data [dict get $text data]
    if {![string is list $data] || [llength $data] % 2} { return "" }
    set points [dict get $sweep points]
    foreach nx [dict get $sweep nx] {
        foreach {kind columns} {ring {vbe ib ic ie} forward {vbe ic ib}} {
            foreach column $columns {
                if {![dict exists $data $kind $nx $column] || [llength [dict get $data $kind $nx $column]] != $points} {
                    return ""
                }
            }
        }
    }
    return $data
}

proc ::sizer::gummel::relative {path} {
    set root $::sizer::root/
    if {[string first $root $path] == 0} {
        return [string range $path [string length $root] end]
    }
    return $path
}

proc ::sizer::gummel::extract {corners args} {
    variable model_files
    set settings [options $args]
    set sweep [sweep $settings]
    set models [dict get $settings -models]
    set hashes [model_hashes $models]
    set cache [dict get $settings -cache]
    set quiet [dict get $settings -quiet]

    set chosen {}
    set names {}
    foreach corner $corners {
        set corner [corner_settings $corner]
        set name [dict get $corner name]
        if {$name in $names} {
            ::sizer::fail "gummel: corner $name is given twice"
        }
        lappend names $name
        lappend chosen $corner
    }
    if {![llength $chosen]} {
        ::sizer::fail "gummel: no corners given"
    }

    # cached corners first, then one run a corner for the rest
    set results [dict create]
    set jobs {}
    set waiting [dict create]
    foreach corner $chosen {
        set name [dict get $corner name]
        set key [key $corner $sweep $hashes]
        set entry [file join $cache gummel $name.dict]
        set data [cache_read $entry $key $sweep]
        if {$data ne ""} {
            dict set results $name $data
            if {!$quiet} { puts "gummel: $name ([dict get $corner hbt], [dict get $corner temp] C) read from [relative $entry]" }
            continue
        }
        # ngspice finds an included model file on its source path, the kit's, before the
        # folder of the file that includes it, so the model files sit beside the deck
        set folder [file join $cache runs gummel $name]
        set files {}
        foreach file $model_files {
            lappend files [file join $models $file]
        }
        lappend jobs $folder [deck $corner $sweep] $files
        dict set waiting $folder [list $corner $key $entry]
    }
    if {[llength $jobs]} {
        run $jobs [dict get $settings -workers]
    }

    foreach {folder text files} $jobs {
        lassign [dict get $waiting $folder] corner key entry
        set name [dict get $corner name]
        set table [read_table [file join $folder table.txt] [columns $sweep] $sweep]
        lassign [tables $table $sweep] ring forward
        set data [dict create name $name hbt [dict get $corner hbt] temp [dict get $corner temp] \
            vdd [dict get $corner vdd] key $key entry [relative $entry] models $hashes sweep $sweep \
            ring $ring forward $forward]
        ::sizer::emit $entry [list key $key data $data]\n
        dict set results $name $data
        if {!$quiet} { puts "gummel: $name ([dict get $corner hbt], [dict get $corner temp] C) swept in [relative $folder]" }
    }

    # in the order the corners were given
    set ordered [dict create]
    foreach name $names {
        dict set ordered $name [dict get $results $name]
    }
    return $ordered
}

proc ::sizer::gummel::table {data corner kind nx} {
    if {![dict exists $data $corner]} {
        ::sizer::fail "gummel: corner $corner was not extracted"
    }
    if {![dict exists $data $corner $kind $nx]} {
        ::sizer::fail "gummel: corner $corner has no $kind table for Nx $nx"
    }
    return [dict get $data $corner $kind $nx]
}

# interpolated linearly in the logarithm where both neighbours are positive
proc ::sizer::gummel::value_at {table column vbe where} {
    set grid [dict get $table vbe]
    set values [dict get $table $column]
    set first [lindex $grid 0]
    set last [lindex $grid end]
    if {$vbe < $first - 1e-12 || $vbe > $last + 1e-12} {
        ::sizer::fail "gummel: $where: VBE $vbe V lies outside the swept $first to $last V"
    }
    set step [expr {([lindex $grid end] - $first) / ([llength $grid] - 1)}]
    set index [expr {min(int(floor(($vbe - $first) / $step)), [llength $grid] - 2)}]
    set low [lindex $values $index]
    set high [lindex $values $index+1]
    set fraction [expr {($vbe - [lindex $grid $index]) / $step}]
    if {$low > 0 && $high > 0} {
        return [expr {exp(log($low) + $fraction * (log($high) - log($low)))}]
    }
    return [expr {$low + $fraction * ($high - $low)}]
}

proc ::sizer::gummel::vbe_at {data corner nx density} {
    variable emitter_um2
    set where "corner $corner, Nx $nx"
    if {![string is double -strict $density] || $density <= 0} {
        ::sizer::fail "gummel: $where: current density '$density' is not a positive number"
    }
    set table [table $data $corner forward $nx]
    set current [expr {$density * $nx * $emitter_um2}]
    set grid [dict get $table vbe]
    set ic [dict get $table ic]
    for {set index 0} {$index < [llength $grid] - 1} {incr index} {
        set low [lindex $ic $index]
        set high [lindex $ic $index+1]
        if {$low > 0 && $high > $low && $low <= $current && $current <= $high} {
            set fraction [expr {(log($current) - log($low)) / (log($high) - log($low))}]
            set vlow [lindex $grid $index]
            return [expr {$vlow + $fraction * ([lindex $grid $index+1] - $vlow)}]
        }
    }
    ::sizer::fail "gummel: $where: IC of [format %.4g $current] A ($density A/um2) lies outside the swept [format %.4g [lindex $ic 0]] to [format %.4g [lindex $ic end]] A"
}

# mean base current of one ring device over a phase grid of the LO
proc ::sizer::gummel::ring_base_current {data corner nx vbias lo_amp {points 64}} {
    set where "corner $corner, Nx $nx"
    foreach {name value} [list bias $vbias amplitude $lo_amp] {
        if {![string is double -strict $value]} {
            ::sizer::fail "gummel: $where: LO $name '$value' is not a number"
        }
    }
    if {![string is integer -strict $points] || $points < 4} {
        ::sizer::fail "gummel: $where: phase points '$points' is not a whole number of 4 or more"
    }
    set table [table $data $corner ring $nx]
    set sum 0.0
    for {set index 0} {$index < $points} {incr index} {
        set vbe [expr {$vbias + $lo_amp * sin(2.0 * acos(-1) * $index / $points)}]
        set sum [expr {$sum + [value_at $table ib $vbe $where]}]
    }
    return [expr {$sum / $points}]
}
