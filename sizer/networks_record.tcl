proc ::sizer::networks::network_text {index network} {
    set words [list network $index [dict get $network name]]
    dict for {axis value} [dict get $network point] {
        lappend words $axis $value
    }
    dict for {kind side} [dict get $network shunts] {
        lappend words ${kind}_side_um $side
    }
    return [join $words "  "]
}

proc ::sizer::networks::figures_text {verdict plain} {
    set move [expr {[dict get $verdict gain value] - $plain}]
    return [::sizer::search::figures_line $verdict [format "move %+.4f" $move]]
}

proc ::sizer::networks::objective_text {label gain} {
    return [format "objective %s  %.4f dB at %s %s" $label [dict get $gain value] [dict get $gain channel] [dict get $gain corner]]
}

# the committed record, as bin/sizer networks writes it and the networks test reads it
proc ::sizer::networks::record_text {result} {
    variable record_intro
    set context [dict get $result context]
    set conditions [dict get $context conditions]
    set settings [dict get $result settings]
    set entries [dict get $result entries]
    set plain [dict get [lindex $entries 0] verdict gain value]

    set lines [list "# [made_by]"]
    lappend lines {*}[split [string trim $record_intro] \n]
    lappend lines [format "# short bench: channels %s on a %s ns period, largest step %s ps, %s ns of settling; margins %s" \
        [join [lmap {name channel} [dict get $settings channels] { format "%s %s+%s=%s GHz" $name [dict get $channel lo_ghz] [dict get $channel if_ghz] [dict get $channel rf_ghz] }] ", "] \
        [dict get $settings period_ns] [dict get $settings step_ps] [dict get $settings settle_ns] \
        [join [lmap {row margin} $::sizer::search::margins { format "%s %s" $row $margin }] ", "]]

    lappend lines "" "generator budget under [set ::sizer::search::budget_load_ua] uA at VBIAS"
    dict for {corner found} [dict get $result budget] {
        lassign [dict get $found deck] path hash
        lappend lines [format "  budget %-9s  own_ua %s  vbias_v %s  deck %s %s" $corner \
            [dict get $found own_ua] [dict get $found vbias_v] [relative $path] $hash]
    }

    set index 0
    foreach entry $entries {
        lappend lines "" [network_text [incr index] [dict get $entry network]]
        lappend lines {*}[runs_text [dict get $entry figures] $conditions]
        lappend lines [figures_text [dict get $entry verdict] $plain]
    }

    lappend lines ""
    set parts [dict get $result parts]
    if {[llength $parts] >= 2} {
        lappend lines "combination of [join $parts {, }], network [llength $entries]"
    } elseif {[llength $parts]} {
        lappend lines "combination none, only [lindex $parts 0] beats the plain ring"
    } else {
        lappend lines "combination none, no network beats the plain ring"
    }
    set pick [dict get $result pick]
    set best [lindex $entries $pick-1]
    lappend lines "best network $pick [dict get $best network name]"

    set titles [dict create fine "step [dict get $result fine_step] ps" \
        exact "channels of the spec file on its [set ::sizer::period_ns] ns period" \
        exact_fine "channels of the spec file on its [set ::sizer::period_ns] ns period at step [dict get $result fine_step] ps"]
    dict for {kind runs} [dict get $result validation] {
        dict for {index figures} $runs {
            set network [dict get [lindex $entries $index-1] network]
            lappend lines "" "$kind [dict get $titles $kind], network $index [dict get $network name]"
            lappend lines {*}[runs_text $figures $conditions]
        }
    }

    lappend lines "" [objective_text "short network 1" [dict get [lindex $entries 0] verdict gain]]
    lappend lines [objective_text "short network $pick" [dict get $best verdict gain]]
    dict for {kind runs} [dict get $result validation] {
        dict for {index figures} $runs {
            set gain [gain $figures [dict get $context corners] [dict get $context channel_names]]
            lappend lines [objective_text "$kind network $index" $gain]
        }
    }
    return [join $lines \n]\n
}

# the record read back: budget, networks in order with their runs, the best and the runs that check it
proc ::sizer::networks::read_record {path} {
    if {![file isfile $path]} {
        fail "networks: no record at $path; bin/sizer networks writes it"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel
    if {![string match "# made by bin/sizer networks *" [lindex $lines 0]]} {
        fail "networks: $path is not a record that bin/sizer networks wrote"
    }
    set record [dict create budget {} entries {} validation {}]
    set block ""
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string match "#*" $line]} { continue }
        if {[catch {llength $line}]} {
            fail "networks: $path line $number is not a list of words"
        }
        switch -- [lindex $line 0] {
            budget {
                dict set record budget {*}[::sizer::search::budget_entry $line "networks: $path line $number"]
            }
            network {
                if {[llength $line] != 19 || [lindex $line 1] != [llength [dict get $record entries]] + 1} {
                    fail "networks: $path line $number is not network [expr {[llength [dict get $record entries]] + 1}] with 8 sizes"
                }
                set words [dict create {*}[lrange $line 3 end]]
                set point [dict create]
                foreach axis {nx parallel base_ohm level slope} {
                    dict set point $axis [dict get $words $axis]
                }
                set shunts [lmap kind {rf if base} { list $kind [dict get $words ${kind}_side_um] }]
                dict lappend record entries [dict create network [network [lindex $line 2] $point [concat {*}$shunts]] figures {}]
                set block entry
            }
            run {
                if {[llength $line] != 11} {
                    fail "networks: $path line $number: a run line has [llength $line] words, not 11"
                }
                set found [dict create {*}[lrange $line 2 7] deck [lrange $line 9 10]]
                if {$block eq "entry"} {
                    set entries [dict get $record entries]
                    set entry [lindex $entries end]
                    dict set entry figures [lindex $line 1] $found
                    dict set record entries [lreplace $entries end end $entry]
                } elseif {$block ne ""} {
                    dict set record validation {*}$block [lindex $line 1] $found
                } else {
                    fail "networks: $path line $number is a run outside a network"
                }
            }
            best {
                if {[llength $line] != 4 || ![string is integer -strict [lindex $line 2]]} {
                    fail "networks: $path line $number is not a best line"
                }
                dict set record best [lindex $line 2]
            }
            fine - exact - exact_fine {
                if {![regexp {network (\d+) \S+$} $line -> index]} {
                    fail "networks: $path line $number names no network"
                }
                set block [list [lindex $line 0] $index]
            }
            generator - figures - combination - objective {}
            default {
                fail "networks: $path line $number: '[lindex $line 0]' is no line of the record"
            }
        }
    }
    if {![dict exists $record best] || ![llength [dict get $record entries]]} {
        fail "networks: $path holds no best or no network"
    }
    return $record
}
