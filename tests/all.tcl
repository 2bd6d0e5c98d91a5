package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -singleproc 1 -verbose e {*}$argv

# cases that fail and are kept as listed misses
set misses {}
set misses_file [file join $here misses.txt]
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} { continue }
        lappend misses [lindex $line 0]
    }
    close $channel
}

set passed 0
set failed_names {}

# tcltest keeps the failing names only in its output, so count them in a wrapper
rename ::tcltest::test ::tcltest::test_plain
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    set passed_before $::tcltest::numTests(Passed)
    uplevel 1 [list ::tcltest::test_plain $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed_names $name
    } elseif {$::tcltest::numTests(Passed) > $passed_before} {
        incr ::passed
    }
}

set file_errors {}
foreach file [lsort [glob -directory $here *.test]] {
    puts "== [file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "test file error: $message"
        lappend file_errors [file tail $file]
    }
}

set listed {}
set unlisted {}
foreach name $failed_names {
    if {$name in $misses} {
        lappend listed $name
        puts "listed miss: $name"
    } else {
        lappend unlisted $name
        puts "failed: $name"
    }
}
foreach name $misses {
    if {$name ni $failed_names} { puts "listed miss that passed or did not run: $name" }
}
foreach file $file_errors { puts "test file with errors: $file" }

set broken [expr {[llength $unlisted] + [llength $file_errors]}]
puts "listed misses: [llength $listed]"
puts "tests: $passed passed, $broken failed"
exit [expr {$broken > 0}]
