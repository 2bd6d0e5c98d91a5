set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
source [file join $root sizer sizer.tcl]
set sizes [::sizer::read_sizes [file join $root spec ring_mixer.sizes]]
set spec [::sizer::spec::read [file join $root spec ring_mixer.spec]]
set folder [file join $root build row1 network_conv]
file delete -force $folder
file mkdir $folder

# the cell with the sizes file's shunts, and with attempt 2's best network
set ::sizer::command "tests/cases/row1/network_conv.tcl"
set cells [dict create]
foreach {variant if_cap base_cap} [list plain [::sizer::value $sizes ring_if_cap_um] [::sizer::value $sizes ring_base_cap_um] network 5 8] {
    dict set sizes ring_if_cap_um [list $if_cap "network_conv"]
    dict set sizes ring_base_cap_um [list $base_cap "network_conv"]
    ::sizer::emit [file join $folder $variant.spice] [dict get [::sizer::cells::write $sizes] cells/ring_mixer.spice]
}

# conv on the schematic at each corner but fast_hot, whose first load sweep does not converge on the schematic
set deck [::sizer::conv_deck $sizes]
set jobs {}
set names {}
foreach corner [::sizer::spec::corners $spec] {
    set name [dict get $corner name]
    if {$name eq "fast_hot"} { continue }
    lappend names $name
    foreach variant {plain network} {
        set text [join [list "* conv of the $variant cell at $name" [::sizer::loop::header $corner] \
            ".include \"[file join $folder $variant.spice]\"" [::sizer::deck_body $deck] \
            ".param vdd_nom=1.2 temp_nom=27 iso_min_db=20" .end] \n]
        lappend jobs [file join $folder ${variant}_$name] $text {}
    }
}
set outputs [::sizer::gummel::run $jobs 2]

puts [format "%-10s  %-16s  %-16s" corner "plain ch1 ch2" "network ch1 ch2"]
foreach name $names {
    set row [format "%-10s" $name]
    foreach variant {plain network} {
        set figures [::sizer::conv_read [dict get $outputs [file join $folder ${variant}_$name]]]
        append row [format "  %7.3f %7.3f " [dict get $figures cg_ch1_db] [dict get $figures cg_ch2_db]]
    }
    puts $row
}
