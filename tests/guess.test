package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer sizer.tcl]

# a diode with a series resistance, V = VT ln(I / IS) + I R, solved for I by bisection
proc diode_current {saturation resistance temp_c voltage} {
    set thermal [::sizer::guess::thermal_voltage $temp_c]
    set low 0.0
    set high [expr {$voltage / $resistance}]
    for {set pass 0} {$pass < 200} {incr pass} {
        set current [expr {0.5 * ($low + $high)}]
        if {$thermal * log($current / $saturation) + $current * $resistance > $voltage} {
            set high $current
        } else {
            set low $current
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# the same diode on a uniform VBE grid
proc resistive_diode {saturation resistance temp_c {start 0.3} {stop 1.2} {step 0.005}} {
    set vbe {}
    set ic {}
    for {set index 0} {$start + $index * $step <= $stop + 1e-9} {incr index} {
        set voltage [expr {$start + $index * $step}]
        lappend vbe $voltage
        lappend ic [diode_current $saturation $resistance $temp_c $voltage]
    }
    return [dict create vbe $vbe ic $ic ib [lmap value $ic {expr {$value / 100.0}}]]
}

# its conductance, 1 / (VT / I + R)
proc diode_conductance {saturation resistance temp_c voltage} {
    set current [diode_current $saturation $resistance $temp_c $voltage]
    return [expr {1.0 / ([::sizer::guess::thermal_voltage $temp_c] / $current + $resistance)}]
}

# a spec dict as the reader returns it, for the keys the guess reads
proc synthetic_spec {} {
    set corners {}
    foreach {name temp} {tt 27 tt_cold -40 tt_hot 125} {
        lappend corners [dict create name $name process tt hbt typ res typ cap typ vdd 1.2 temp $temp]
    }
    return [dict create lo_amp_v 0.2 port_ohm 50 nx {1 4} temp_c {-40 125} synthetic_corners $corners]
}

# unit device IS 1e-17 A at 27 C with a 1.1 eV gap and 20 ohm; Nx devices scale IS up and the resistance down
proc synthetic_data {} {
    set data [dict create]
    foreach {name temp} {tt 27 tt_cold -40 tt_hot 125} {
        set saturation [expr {1e-17 * (($temp + 273.15) / 300.15) ** 3 \
            * exp(1.1 / [::sizer::guess::thermal_voltage 27] - 1.1 / [::sizer::guess::thermal_voltage $temp])}]
        dict set data $name temp $temp
        for {set nx 1} {$nx <= 4} {incr nx} {
            dict set data $name forward $nx [resistive_diode [expr {$saturation * $nx}] [expr {20.0 / $nx}] $temp]
        }
    }
    return $data
}

test guess-knee-hand "the knee of a resistive diode lies where I R equals VT" -body {
    set thermal [::sizer::guess::thermal_voltage 27]
    set table [resistive_diode 1e-17 20.0 27]
    lassign [::sizer::guess::knee $table 27] vbe current
    # hand: dVBE / dln(IC) = VT + I R, so the ideality is 2 at I = VT / R
    set hand_current [expr {$thermal / 20.0}]
    set hand_vbe [expr {$thermal * log($hand_current / 1e-17) + $thermal}]
    list [expr {abs($current / $hand_current - 1) < 0.02}] [expr {abs($vbe - $hand_vbe) < 0.5e-3}]
} -result {1 1}

test guess-knee-short-sweep "a sweep that ends before the knee fails" -body {
    set table [resistive_diode 1e-17 20.0 27 0.3 0.7]
    catch {::sizer::guess::knee $table 27} message
    string match "*ends before the ideality reaches*" $message
} -result 1

test guess-cycle-exponential "the cycle resistance of an ideal diode equals VT / (IS exp(Vb / VT) I0(A / VT))" -body {
    set thermal [::sizer::guess::thermal_voltage 27]
    set vbe {}
    set ic {}
    for {set index 0} {$index <= 180} {incr index} {
        lappend vbe [expr {0.3 + 0.005 * $index}]
        lappend ic [expr {1e-17 * exp((0.3 + 0.005 * $index) / $thermal)}]
    }
    set table [dict create vbe $vbe ic $ic]
    set resistance [::sizer::guess::cycle_resistance $table 0.6 0.2]

    # hand: the mean of exp(x sin phi) over a cycle is I0(x), summed to convergence
    set x [expr {0.2 / $thermal}]
    set bessel 0.0
    set term 1.0
    for {set k 0} {$k < 80} {incr k} {
        if {$k > 0} { set term [expr {$term * ($x / 2.0) ** 2 / ($k * $k)}] }
        set bessel [expr {$bessel + $term}]
    }
    set hand [expr {$thermal / (1e-17 * exp(0.6 / $thermal) * $bessel)}]
    expr {abs($resistance / $hand - 1) < 0.005}
} -result 1

test guess-nearest-both-orders "the Nx nearest the port on a log scale is chosen, whichever side it lies" -body {
    set below [list [dict create nx 4 distance [expr {abs(log(60 / 50.0))}]] [dict create nx 5 distance [expr {abs(log(45 / 50.0))}]]]
    set above [list [dict create nx 4 distance [expr {abs(log(55 / 50.0))}]] [dict create nx 5 distance [expr {abs(log(40 / 50.0))}]]]
    list [dict get [::sizer::guess::nearest $below] nx] [dict get [::sizer::guess::nearest $above] nx] \
        [dict get [::sizer::guess::nearest [lreverse $below]] nx] [dict get [::sizer::guess::nearest [lreverse $above]] nx]
} -result {5 4 5 4}

test guess-nearest-empty "no candidate fails" -body {
    catch {::sizer::guess::nearest {}} message
    set message
} -result "guess: no Nx to choose from"

test guess-slope-hand "the least-squares slope of three points" -body {
    # hand: through (-40, 0.722), (27, 0.672), (125, 0.592) the slope is sum(dx dy) / sum(dx^2)
    set slope [::sizer::guess::slope {-40 27 125} {0.722 0.672 0.592}]
    set mean_x [expr {112 / 3.0}]
    set mean_y [expr {1.986 / 3.0}]
    set top [expr {(-40 - $mean_x) * (0.722 - $mean_y) + (27 - $mean_x) * (0.672 - $mean_y) + (125 - $mean_x) * (0.592 - $mean_y)}]
    set bottom [expr {(-40 - $mean_x) ** 2 + (27 - $mean_x) ** 2 + (125 - $mean_x) ** 2}]
    expr {abs($slope - $top / $bottom) < 1e-12}
} -result 1

test guess-first-guess-hand "Nx and the bias law of synthetic diodes against a calculation from the same inputs" -setup {
    rename ::sizer::spec::corners spec_corners
    proc ::sizer::spec::corners {spec} { dict get $spec synthetic_corners }
} -body {
    set spec [synthetic_spec]
    set data [synthetic_data]
    set guess [::sizer::guess::first_guess $spec $data]
    set thermal [::sizer::guess::thermal_voltage 27]

    # knee of Nx devices: I = Nx VT / R1 at VBE = VT ln(VT / (R1 IS)) + VT, the same VBE for every Nx
    set knee_vbe [expr {$thermal * log($thermal / (20.0 * 1e-17)) + $thermal}]
    set hand_vbias [expr {$knee_vbe - 0.2}]

    # on-resistance over the cycle from the diode equation, 720 phases
    set hand_nx ""
    set best ""
    for {set nx 1} {$nx <= 4} {incr nx} {
        set sum 0.0
        for {set k 0} {$k < 720} {incr k} {
            set voltage [expr {$hand_vbias + 0.2 * sin(2.0 * acos(-1) * ($k + 0.5) / 720)}]
            set sum [expr {$sum + [diode_conductance [expr {1e-17 * $nx}] [expr {20.0 / $nx}] 27 $voltage]}]
        }
        set distance [expr {abs(log(720 / $sum / 50.0))}]
        if {$best eq "" || $distance < $best} {
            set best $distance
            set hand_nx $nx
        }
    }
    list [expr {[dict get $guess nx] == $hand_nx}] [expr {abs([dict get $guess level] - $hand_vbias) < 1e-3}] \
        [expr {[dict get $guess slope_mv_per_k] < 0}]
} -cleanup {
    rename ::sizer::spec::corners {}
    rename spec_corners ::sizer::spec::corners
} -result {1 1 1}

test guess-project-law "the guessed law of the project's spec falls with temperature, cold above hot in both corner orders" -constraints {} -body {
    set spec [::sizer::spec::read [file join $root spec ring_mixer.spec]]
    set corners [::sizer::guess::corners $spec]
    set cache [file join $root build cache]
    set result {}
    foreach order [list $corners [lreverse $corners]] {
        set data [::sizer::gummel::extract $order {*}$::sizer::guess::sweep -cache $cache -quiet 1]
        set guess [::sizer::guess::first_guess $spec $data]
        lappend result [expr {[dict get $guess law tt_cold vbias] > [dict get $guess law tt_hot vbias]}] \
            [expr {[dict get $guess law slow_cold vbias] > [dict get $guess law slow_hot vbias]}]
    }
    set result
} -result {1 1 1 1}

test guess-bad-spec-writes-nothing "a refused spec file stops bin/sizer guess before it writes" -body {
    set folder [makeDirectory guess_refused]
    set spec [makeFile "lo_ghz {55 65}\n" bad.spec $folder]
    set output [file join $folder first_guess.sizes]
    set status [catch {exec tclsh [file join $root bin sizer] guess $spec $output} message]
    list $status [file exists $output] [string match "*bad.spec*" $message]
} -result {1 0 1}

cleanupTests
