package require tcltest
package require json
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases pex]
set work [file join $root build tests pex]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set tech [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech]

proc run {args} {
    set status 0
    if {[catch {exec -ignorestderr env PDK=ihp-sg13g2 {*}$args < /dev/null 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

proc step {name args} {
    return [run $::python [file join $::root pex $name] {*}$args]
}

# the layout from the committed PCell step and Magic script, built in a folder of its own
proc build_layout {} {
    file delete -force $::work
    file mkdir $::work
    set here [pwd]
    cd $::work
    try {
        lassign [run env KLAYOUT_PATH=[file join $::tech klayout] klayout -zz -r [file join $::root layout pcells.py]] status output
        if {$status == 0} {
            lassign [run magic -dnull -noconsole -rcfile [file join $::tech magic ihp-sg13g2.magicrc] \
                [file join $::root layout ring_mixer.tcl]] status output
        }
    } finally {
        cd $here
    }
    if {$status != 0} { error "the layout did not build: $output" }
    return [file join $::work build gds ring_mixer.gds]
}

proc read_json {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [::json::json2dict $text]
}

proc terminal_ohms {network net instance} {
    foreach terminal [dict get $network nets $net terminals] {
        if {[dict get $terminal instance] eq $instance} { return [dict get $terminal ohms] }
    }
    error "no terminal of $instance on $net"
}

proc damaged {name action args} {
    set target [file join $::work $name.gds]
    lassign [run $::python [file join $::cases damage.py] $::gds $target $action {*}$args] status output
    if {$status != 0} { error "damage.py: $output" }
    return $target
}

proc sum_into {totals key name value} {
    set before [expr {[dict exists $totals $key $name] ? [dict get $totals $key $name] : 0.0}]
    dict set totals $key $name [expr {$before + $value}]
    return $totals
}

proc spice_number {text} {
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+0-9.e]+?)(meg|[tgkmunpf])?$} $text -> value suffix]} { error "no number: $text" }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$value * $scale}]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# width times m, and drain and source areas, summed for each MOS connection
proc mos_totals {path} {
    set totals {}
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![regexp {^sg13_(lv|hv)_(n|p)mos$} [lindex $words 5]]} { continue }
        lassign $words name drain gate source bulk model
        set values {m 1}
        foreach word [lrange $words 6 end] {
            lassign [split $word =] key value
            dict set values $key [spice_number $value]
        }
        set m [dict get $values m]
        lassign [lsort [list $drain $source]] first second
        set key [list $model $first $gate $second $bulk [dict get $values l]]
        set totals [sum_into $totals $key width [expr {[dict get $values w] * $m}]]
        foreach {net area} [list $drain ad $source as] {
            set totals [sum_into $totals $key $net [expr {[dict get $values $area] * $m}]]
        }
    }
    return $totals
}

proc same_totals {first second} {
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} { return "connections differ" }
    dict for {key values} $first {
        dict for {name value} $values {
            if {![dict exists $second $key $name]} { return "$key has no $name" }
            set other [dict get $second $key $name]
            if {abs($other - $value) > 1e-6 * abs($value)} { return "$key $name: $value against $other" }
        }
    }
    return ""
}

proc mos_lines {path} {
    return [llength [regexp -all -inline -line {^X\S* .* sg13_lv_[np]mos .*$} [read_text $path]]]
}

set gds [build_layout]
set network_path [file join $work ring_rc.json]
lassign [step ring_rc.py $gds $network_path] extract_status extract_output
set network [expr {$extract_status == 0 ? [read_json $network_path] : {}}]

# the drawn network

test pex-extract {the step extracts the layout built from the committed scripts} -body {
    list $extract_status [regexp {LOP\s+Q1\s+base} $extract_output]
} -result {0 1}

# Hand figure for LOP's pin to the base of Q1, for the LO feed as the layout writer draws it now, with the
# ITF's 0.088 ohm a square on Metal2 and Metal3, 0.110 on Metal1 and 9 ohm a Via1 or Via2 cut.
# The Metal3 lane runs 11.675 um from the pin to the drop at 1.08 um wide: 0.088 x 11.675 / 1.08 = 0.951 ohm.
# The 5 um wide drop runs 1.44 um to the centre line: 0.025 ohm. Its 36 Via2 cuts give 9 / 36 = 0.250 ohm,
# and the 5 um wide Metal2 stub runs 1.13 um to the base strap: 0.020 ohm.
# The strap is 18.6 um long and 0.85 um wide and fed 2.7 um off its middle, arms a = 12.0 um and b = 6.6 um.
# The base current leaves it evenly along its length: 0.104 ohm/um x (a^3 + b^3) / (3 x 18.6^2) = 0.201 ohm.
# Its 90 Via1 cuts to Metal1 give 9 / 90 = 0.100 ohm, and the 0.5 um of Metal1 to the contacts 0.003 ohm.
# The sum is 1.550 ohm. The branch to Q3 is drawn with the same shapes, so its hand figure is the same.
test pex-hand-lop-q1 {LOP's pin to the base of Q1 is within 20 % of the hand figure of 1.550 ohm} -body {
    set ohms [terminal_ohms $network LOP Q1]
    list [expr {abs($ohms / 1.550 - 1) < 0.2}] [format %.3f $ohms]
} -match glob -result {1 *}

test pex-hand-lop-q3 {LOP's pin to the base of Q3 is within 20 % of the hand figure of 1.550 ohm} -body {
    set ohms [terminal_ohms $network LOP Q3]
    list [expr {abs($ohms / 1.550 - 1) < 0.2}] [format %.3f $ohms]
} -match glob -result {1 *}

# The first block's feed read 2.70 ohm to Q1 and 6.26 ohm to Q3 here, which this test would refuse.
test pex-lo-balance {the four bases lie within 6 % of each other from their LO pins} -body {
    set values [list [terminal_ohms $network LOP Q1] [terminal_ohms $network LOP Q3] \
        [terminal_ohms $network LOM Q2] [terminal_ohms $network LOM Q4]]
    set ratio [expr {[tcl::mathfunc::max {*}$values] / [tcl::mathfunc::min {*}$values]}]
    list [expr {$ratio < 1.06}] [format %.3f $ratio]
} -match glob -result {1 *}

test pex-terminals {each ring net reaches the terminals of ring_core's devices and no others} -body {
    set found {}
    foreach net {IFP IFM LOP LOM RFP RFM} {
        foreach terminal [dict get $network nets $net terminals] {
            lappend found "$net [dict get $terminal instance] [dict get $terminal terminal]"
        }
    }
    lsort $found
} -result [lsort {{IFP Q1 C} {IFP Q2 C} {IFM Q3 C} {IFM Q4 C} {LOP Q1 B} {LOP Q3 B}
    {LOM Q2 B} {LOM Q4 B} {RFP Q1 E} {RFP Q4 E} {RFM Q2 E} {RFM Q3 E}}]

# failures

test pex-no-layout {a missing layout fails} -body {
    step ring_rc.py [file join $work none.gds] [file join $work none.json]
} -match glob -result {1 {ring_rc: no layout at *none.gds}}

test pex-no-label {a layout without the label LOP fails} -body {
    step ring_rc.py [damaged no_label drop_label LOP] [file join $work no_label.json]
} -result {1 {ring_rc: no label LOP in the top cell}}

test pex-label-off-metal {a label that lies on no metal leaves its net unresolved and fails} -body {
    step ring_rc.py [damaged off_metal move_label RFM 0 40] [file join $work off_metal.json]
} -match glob -result {1 {ring_rc: the label RFM at * lies on no Metal3}}

test pex-no-emitter {emitters cut from their plates leave the RF nets without a terminal, which fails} -body {
    step ring_rc.py [damaged no_emitter drop_layer npn13G2_nx10 19 0] [file join $work no_emitter.json]
} -result {1 {ring_rc: RFP reaches no npn13G2 terminal}}

test pex-no-module {a Python without numpy and KLayout's modules fails with the step's message} -body {
    run $python -S [file join $root pex ring_rc.py] $gds [file join $work no_module.json]
} -match glob -result {1 {ring_rc: No module named *
ring_rc: the step needs numpy and the klayout Python module 0.30.2 or later, which has klayout.pex}}

test pex-no-itf {a kit without the ITF fails} -body {
    run env PDK_ROOT=$work $python [file join $root pex ring_rc.py] $gds [file join $work no_itf.json]
} -match glob -result {1 {ring_rc: no ITF file at *sg13g2_typ.itf}}

# fingers

test pex-fingers-totals {merged fingers keep each connection's width and drain and source areas} -body {
    set merged [file join $work fingers.spice]
    lassign [step fingers.py [file join $cases fingers.spice] $merged] status output
    list $status [same_totals [mos_totals [file join $cases fingers.spice]] [mos_totals $merged]] \
        [mos_lines [file join $cases fingers.spice]] [mos_lines $merged]
} -result {0 {} 8 4}

test pex-fingers-lines {the merged line keeps its first finger's name, drain and source, and m counts every finger} -body {
    set text [read_text [file join $work fingers.spice]]
    list [regexp -line -inline {^X1 .*$} $text] [regexp -line -inline {^X6 .*$} $text] \
        [regexp -all -line {^(C1|X8|Rfloat0) } $text]
} -result [list \
    {{X1 A G VSS VSS sg13_lv_nmos ad=1.36p pd=8.68u as=1.396p ps=8.608u w=4u l=1u pre_layout=0 m=5}} \
    {{X6 B VDD VDD VDD sg13_lv_pmos ad=2.85p pd=15.38u as=3.975p ps=23.03u w=15u l=1u pre_layout=0 m=2}} 3]

test pex-fingers-garbled {a parameter without a value fails} -body {
    step fingers.py [file join $cases garbled_parameter.spice] [file join $work garbled.spice]
} -result {1 {fingers: 'l' follows the parameters in 'X1 A G VSS VSS sg13_lv_nmos w=4u l'}}

test pex-fingers-source {a line of a kind the step does not read fails} -body {
    step fingers.py [file join $cases source_line.spice] [file join $work source.spice]
} -result {1 {fingers: cannot read the line 'V1 A VSS 1.2'}}

test pex-fingers-missing {a missing netlist fails} -body {
    step fingers.py [file join $work none.spice] [file join $work none_merged.spice]
} -match glob -result {1 {fingers: no netlist at *none.spice}}

# the assembled netlist

proc delta_ohms {lines pin terminal} {
    set resistors {}
    foreach line $lines {
        lassign $line name a b value
        dict set resistors [lsort [list $a $b]] $value
    }
    set other ""
    foreach pair [dict keys $resistors] {
        foreach node $pair {
            if {$node ni [list $pin $terminal]} { set other $node }
        }
    }
    set direct [dict get $resistors [lsort [list $pin $terminal]]]
    if {![dict exists $resistors [lsort [list $terminal $other]]]} {
        return $direct
    }
    set around [expr {[dict get $resistors [lsort [list $pin $other]]] + [dict get $resistors [lsort [list $terminal $other]]]}]
    return [expr {$direct * $around / ($direct + $around)}]
}

test pex-netlist {the ring devices move to their own pieces of each net, which carry the extracted resistance} -body {
    set output [file join $work ring_devices.spice]
    lassign [step ring_netlist.py [file join $cases ring_devices.spice] $network_path $output] status message
    set text [read_text $output]
    set lop [regexp -all -inline -line {^Rw\d+ LOP\S* LOP\S* \S+$} $text]
    list $status [regexp -inline -line {^Xcore_XQ1 .*$} $text] [regexp -inline -line {^Xcore_XQ3 .*$} $text] \
        [expr {abs([delta_ohms $lop LOP LOP__1] / [terminal_ohms $network LOP Q1] - 1) < 1e-4}] \
        [regexp -all -line {^Cw10 LOM LOP } $text]
} -result {0 {{Xcore_XQ1 IFP__1 LOP__1 RFP__1 VSS npn13g2 nx=10}} {{Xcore_XQ3 IFM__1 LOP__2 RFM__2 VSS npn13g2 nx=10}} 1 1}

test pex-netlist-no-device {a drawn ring device with no netlist device on its nets fails} -body {
    step ring_netlist.py [file join $cases ring_devices_no_q1.spice] $network_path [file join $work no_q1.spice]
} -result {1 {ring_netlist: 0 netlist devices have collector, base and emitter on IFP LOP RFP, where Q1 is drawn}}

test pex-netlist-no-network {a missing network fails} -body {
    step ring_netlist.py [file join $cases ring_devices.spice] [file join $work none.json] [file join $work none_net.spice]
} -match glob -result {1 {ring_netlist: no network at *none.json}}

cleanupTests
