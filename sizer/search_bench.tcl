::sizer::require bench_search_step_ps number 0.1 2.0

namespace eval ::sizer::search {
    namespace path ::sizer

    variable hbt_corners {typ wcs bcs}
    variable figures {cg_ch1_db cg_ch2_db ring_ua}

    # window points a nanosecond, the 0.244 ps grid of the conv bench
    variable points_per_ns 4096

    # The generator's own current is read under a fixed sink at VBIAS, about the ring's load at the
    # current limit of row 6; the search test holds it within 1 uA of the bias bench's difference.
    variable budget_load_ua 100

    # the rsil PCell's box is (w + 0.36) by (l + 1.06) um, as klayout -zz draws it in SG13_dev
    variable rsil_margin_um {0.36 1.06}
}

proc ::sizer::search::temp_word {temp} {
    set whole [expr {round($temp)}]
    if {abs($temp - $whole) > 1e-9} {
        fail "search: temperature $temp C is not a whole degree"
    }
    return [expr {$whole < 0 ? "m[expr {-$whole}]" : $whole}]
}

# the HBT corners at the cold, reference and hot temperatures; the resistor corner follows the HBT's
proc ::sizer::search::conditions {spec sizes} {
    variable hbt_corners
    lassign [dict get $spec temp_c] cold hot
    set reference [value $sizes law_temp_c]
    set conditions {}
    foreach hbt $hbt_corners {
        foreach temp [list $cold $reference $hot] {
            lappend conditions [dict create name ${hbt}_[temp_word $temp] hbt $hbt res $hbt temp $temp]
        }
    }
    return $conditions
}

# the condition that stands for a locked corner on the ring alone
proc ::sizer::search::condition_of {corner} {
    return [dict get $corner hbt]_[temp_word [dict get $corner temp]]
}

# the spec's channels moved to whole GHz, so one period is 1 ns
proc ::sizer::search::grid_channels {spec} {
    set channels {}
    foreach {name channel} [::sizer::conv_channels $spec] {
        set lo [expr {round([dict get $channel lo_ghz])}]
        set if [expr {round([dict get $channel if_ghz])}]
        lappend channels $name [dict create lo_ghz $lo if_ghz $if rf_ghz [expr {$lo + $if}]]
    }
    return $channels
}

# bias of the law at a temperature
proc ::sizer::search::law_at {point temp reference} {
    return [expr {[dict get $point level] + 1e-3 * [dict get $point slope] * ($temp - $reference)}]
}

# the pin-to-terminal networks of build/pex/ring_rc.json, as triples of two ends and ohms
proc ::sizer::search::read_wires {path} {
    if {![file isfile $path]} {
        fail "search: no wire estimate at $path; make builds it from the layout"
    }
    package require json
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {::json::json2dict $text} data] || ![dict exists $data nets]} {
        fail "search: $path is not the extraction's network file"
    }
    set wires [dict create]
    foreach net {IFP IFM LOP LOM RFP RFM} {
        if {![dict exists $data nets $net resistors]} {
            fail "search: $path has no network for $net"
        }
        set triples {}
        foreach resistor [dict get $data nets $net resistors] {
            foreach key {a b ohms} {
                if {![dict exists $resistor $key]} {
                    fail "search: $path: a resistor of $net has no $key"
                }
            }
            set ohms [dict get $resistor ohms]
            if {![string is double -strict $ohms] || $ohms <= 0} {
                fail "search: $path: resistor of $net has '$ohms' ohm"
            }
            lappend triples [list [dict get $resistor a] [dict get $resistor b] $ohms]
        }
        dict set wires $net $triples
    }
    return $wires
}

# bench node of a network end: the pin, or a ring device's terminal such as Q1.B
proc ::sizer::search::wire_node {net end} {
    if {$end eq "pin"} { return [string tolower $net] }
    if {![regexp {^(Q[1-4])\.([CBE])$} $end -> position terminal]} {
        fail "search: wire end '$end' of $net is neither the pin nor a ring terminal"
    }
    return [string tolower ${position}_$terminal]
}

# the ring with its wires and base resistors, each device's terminals on the nodes of its position
proc ::sizer::search::ring_lines {point side wires} {
    set nx [dict get $point nx]
    set ohm [dict get $point base_ohm]
    set lines {}
    set terminals {}
    dict for {position nets} [::sizer::cells::ring_table] {
        lassign $nets if_net lo_net rf_net
        set collector [expr {$side eq "collector" ? $if_net : $rf_net}]
        set emitter [expr {$side eq "collector" ? $rf_net : $if_net}]
        dict set terminals $collector $position.C 1
        dict set terminals $lo_net $position.B 1
        dict set terminals $emitter $position.E 1
        set c [string tolower ${position}_c]
        set b [string tolower ${position}_b]
        set e [string tolower ${position}_e]
        for {set copy 1} {$copy <= [dict get $point parallel]} {incr copy} {
            set name $position
            if {$copy > 1} { append name _$copy }
            lassign [::sizer::cells::base_feed $name $b $ohm] base resistor
            if {$resistor ne ""} { lappend lines [string map {" VSS " " 0 "} $resistor] }
            lappend lines "X$name $c $base $e 0 npn13G2 Nx=$nx le=0.9u we=0.07u"
        }
    }

    # each net's ends must be the terminals the ring puts on it
    set count 0
    dict for {net triples} $wires {
        set ends {}
        foreach triple $triples {
            lassign $triple a b ohms
            foreach end [list $a $b] {
                if {$end ne "pin" && $end ni $ends} { lappend ends $end }
            }
            lappend lines "Rwire[incr count] [wire_node $net $a] [wire_node $net $b] [format %.6g $ohms]"
        }
        if {[lsort $ends] ne [lsort [dict keys [dict get $terminals $net]]]} {
            fail "search: the wire estimate joins $net to [join [lsort $ends] {, }], where the ring puts [join [lsort [dict keys [dict get $terminals $net]]] {, }] on it"
        }
    }
    return $lines
}

# ngspice's frequency vector spans N - 1 steps, so a true bin of the 4096-point window reads 2.4e-4 high and
# the check allows 1e-3, where a bin off by one would be off by more than 1 %
proc ::sizer::search::channel_block {name channel period_ns} {
    set bins {}
    foreach key {lo_ghz if_ghz rf_ghz} {
        set bin [expr {[dict get $channel $key] * $period_ns}]
        if {abs($bin - round($bin)) > 1e-9} {
            fail "search: [dict get $channel $key] GHz is not a whole number of cycles in $period_ns ns"
        }
        lappend bins [expr {round($bin)}]
    }
    return [string map [list @name@ $name @lo@ [dict get $channel lo_ghz] @if@ [dict get $channel if_ghz] \
        @rf@ [dict get $channel rf_ghz] @rf_bin@ [lindex $bins 2]] {
alter vlofrequency dc = @lo@
alter viffrequency dc = @if@
tran $dt $run_stop $run_start $tmax
let peak = vecmax(abs(v(rfload)))
set peak_@name@ = "$&peak"
set tran_plot = $curplot
setplot new
let time = tstart + dt*vector(points)
settype time time
setscale time
let rf = interpolate({$tran_plot}.v(rfload))
let samples = length(rf)
let overshoot = vecmax(abs(rf))/$peak_@name@
fft rf
let frequency_error = abs(real(frequency[@rf_bin@])/@rf@e9 - 1)
let cg = 20*log10(2*mag(rf[@rf_bin@])/if_emf)
if samples ne points
  echo "Error: search bench: the @name@ window holds $&samples points, not $&points"
end
if overshoot gt 1.25
  echo "Error: search bench: the refilled @name@ window peaks at $&overshoot times the simulated peak"
end
if frequency_error gt 1e-3
  echo "Error: search bench: bin of the @name@ RF tone is off its frequency by $&frequency_error"
end
let cg_@name@_db = cg
print cg_@name@_db
}]
}

# one HBT corner and temperature: the ring's quasi-static current, then a transient a channel
proc ::sizer::search::deck {point condition settings} {
    variable points_per_ns
    dict with settings {}
    set vbias [format %.6f [law_at $point [dict get $condition temp] $reference_c]]
    set points [expr {round($period_ns * $points_per_ns)}]
    set blocks ""
    foreach {name channel} $channels {
        append blocks [channel_block $name $channel $period_ns]
    }
    set first [lindex $channels 1]

    return [string map [list \
        @balun@ [::sizer::balun] \
        @hbt@ [dict get $condition hbt] \
        @res@ [dict get $condition res] \
        @temp@ [dict get $condition temp] \
        @vbias@ $vbias \
        @lo_amp@ $lo_amp \
        @port_ohm@ $port_ohm \
        @if_emf@ $if_emf \
        @step_ps@ $step_ps \
        @settle_ns@ $settle_ns \
        @period@ ${period_ns}e-9 \
        @points@ $points \
        @phases@ $phases \
        @phase_last@ [expr {$phases - 1}] \
        @lo_ghz@ [dict get $first lo_ghz] \
        @if_ghz@ [dict get $first if_ghz] \
        @ring@ [join [ring_lines $point $side $wires] \n] \
        @blocks@ $blocks] {search short bench of ring_core with an ideal bias on the law
.lib cornerHBT.lib hbt_@hbt@
.lib cornerRES.lib res_@res@
.temp @temp@
* The kit's HBT can start a Newton solve from a singular matrix, put NaN into its thermal node and fail
* the stepping that follows. A 1 Tohm shunt on every node and 500 iterations a point let the decks of the
* search that had failed so pass; on decks that passed without them the ring current moved by about 1e-6
* of itself and the gain by less than 1e-4 dB.
.option rshunt=1e12 itl1=500 itl2=500
.param vbias=@vbias@ lo_amp=@lo_amp@ port_ohm=@port_ohm@ if_emf=@if_emf@
.csparam if_emf={if_emf}
.csparam step_ps=@step_ps@
.csparam settle_ns=@settle_ns@

* ring with its wires and base resistors
@ring@

* the law's bias on the LO centre tap
* The nodeset starts each operating point with the bases at the law's bias. Without it about one
* deck in 135 failed its first operating point, at a bias that a step of 0.1 mV to either side passed.
vbias tap 0 dc {vbias}
.nodeset v(tap)={vbias}

vlofrequency lofrequency 0 dc @lo_ghz@
viffrequency iffrequency 0 dc @if_ghz@
vphase phase 0 dc 0

bif ifemf 0 v = {if_emf}*sin(2*pi*v(iffrequency)*1e9*time)
rif ifemf ifsource {port_ohm}
xifbalun ifsource ifp ifm 0 balun
blo loemf 0 v = 2*{lo_amp}*sin(2*pi*v(lofrequency)*1e9*time + 2*pi*v(phase)/@phases@)
xlobalun loemf lop lom tap balun
rrf rfload 0 {port_ohm}
xrfbalun rfload rfp rfm 0 balun

@balun@

.control
set num_threads=1
set specwindow=none
set polydegree=3

* window, refilled on its own grid as in the conv bench
let period = @period@
let points = @points@
let dt = period/points
let tstop = settle_ns*1e-9 + period
let tstart = tstop - (points - 1)*dt
let tmax = step_ps*1e-12
let run_start = tstart - 4*tmax
let run_stop = tstop + 4*tmax
set dt = "$&dt"
set run_start = "$&run_start"
set run_stop = "$&run_stop"
set tmax = "$&tmax"

* quasi-static ring current over the LO phase
dc vphase 0 @phase_last@ 1
let ring_ua = -1e6*mean(i(vbias))
print ring_ua
@blocks@
.endc
.end
}]
}

# settings of the short bench, or of a validation bench with its own channels and step
proc ::sizer::search::settings {spec sizes wires args} {
    set port_ohm [dict get $spec port_ohm]
    set settings [dict create \
        channels [grid_channels $spec] \
        period_ns 1 \
        step_ps [value $sizes bench_search_step_ps] \
        settle_ns [value $sizes bench_settle_ns] \
        phases [value $sizes bench_phase_points] \
        reference_c [value $sizes law_temp_c] \
        side [value $sizes ring_if_side] \
        lo_amp [dict get $spec lo_amp_v] \
        port_ohm $port_ohm \
        if_emf [format %.6g [expr {sqrt(8.0 * $port_ohm * 1e-3 * pow(10.0, $::sizer::if_dbm / 10.0))}]] \
        wires $wires]
    foreach {key value} $args {
        if {![dict exists $settings $key]} {
            fail "search: no bench setting $key"
        }
        dict set settings $key $value
    }
    return $settings
}

# figures of one run; an error line, a missing, garbled or repeated figure stops the search
proc ::sizer::search::read_figures {output where} {
    variable figures
    set found [::sizer::bench_read $output $figures $where]
    if {[dict get $found ring_ua] < 0} {
        fail "$where: ring current [dict get $found ring_ua] uA is negative"
    }

    # The search decides on the figures as the record prints them, so the record replays exactly.
    return [rounded $found]
}

proc ::sizer::search::rounded {found} {
    dict for {name value} $found {
        dict set found $name [format [expr {[string match *_db $name] || $name eq "vbias_v" ? "%.4f" : "%.3f"}] $value]
    }
    return $found
}

proc ::sizer::search::hash {text} {
    package require sha256
    return [string range [::sha2::sha256 -hex $text] 0 11]
}

# every condition of one point, each in its own folder; returns the figures and decks by condition
proc ::sizer::search::evaluate {point conditions settings folder workers {writer ::sizer::search::deck} {label search}} {
    set jobs {}
    set decks [dict create]
    foreach condition $conditions {
        set name [dict get $condition name]
        set text [$writer $point $condition $settings]
        lappend jobs [file join $folder $name] $text {}
        dict set decks $name [list [file join $folder $name deck.sp] [hash $text]]
    }
    set outputs [::sizer::gummel::run $jobs $workers]
    set result [dict create]
    foreach condition $conditions {
        set name [dict get $condition name]
        set run [file join $folder $name]
        set found [read_figures [dict get $outputs $run] "$label: run in $run"]
        dict set result $name [dict merge $found [dict create deck [dict get $decks $name]]]
    }
    return $result
}

# the generator's own current at one locked corner, under a fixed sink at VBIAS
proc ::sizer::search::budget_deck {corner bias} {
    variable budget_load_ua
    return "search budget of core_bias under a fixed load at VBIAS
[::sizer::loop::header $corner]
$bias
xbias VBIAS VDD 0 core_bias
vsupply VDD 0 {vdd}
iload VBIAS 0 dc ${budget_load_ua}u

.control
set num_threads=1
op
let own_ua = -1e6*i(vsupply) - $budget_load_ua
let vbias_v = v(VBIAS)
print own_ua vbias_v
.endc
.end
"
}

proc ::sizer::search::budget {spec sizes folder workers} {
    set bias [::sizer::cells::core_bias $sizes]
    set jobs {}
    set decks [dict create]
    foreach corner [::sizer::spec::corners $spec] {
        set name [dict get $corner name]
        set text [budget_deck $corner $bias]
        lappend jobs [file join $folder $name] $text {}
        dict set decks $name [list [file join $folder $name deck.sp] [hash $text]]
    }
    set outputs [::sizer::gummel::run $jobs $workers]
    set result [dict create]
    foreach corner [::sizer::spec::corners $spec] {
        set name [dict get $corner name]
        set run [file join $folder $name]
        set found [rounded [::sizer::bench_read [dict get $outputs $run] {own_ua vbias_v} "search: run in $run"]]
        if {[dict get $found own_ua] < 0} {
            fail "search: run in $run: the generator's own current [dict get $found own_ua] uA is negative"
        }
        dict set result $name [dict merge $found [dict create deck [dict get $decks $name]]]
    }
    return $result
}
