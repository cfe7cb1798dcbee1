# emit: the cell's views from its sizes record

proc ::irloop::check_kit {} {
    global env
    if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) $::irloop::kit]]} {
        set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "(unset)"}]
        ::irloop::fail "PDK_ROOT $root holds no $::irloop::kit kit"
    }
    if {[info commands tech] ne "" && [tech name] ne $::irloop::kit} {
        ::irloop::fail "Magic runs technology [tech name], not $::irloop::kit"
    }
}

proc ::irloop::emit {cell args} {
    set into $::irloop::home
    set measure {}
    set corners {typ slow}
    set file ""
    foreach {option value} $args {
        switch -- $option {
            -into    { set into [file normalize $value] }
            -record  { set file $value }
            -measure { set measure $value }
            -corners { set corners $value }
            default  { ::irloop::fail "emit: unknown option $option" }
        }
    }
    if {[llength $args] % 2} {
        ::irloop::fail "emit: option [lindex $args end] has no value"
    }

    # the project's own views get measured figures, a rebuild in build/ not
    if {$measure eq {}} {
        set measure [expr {$into eq $::irloop::home && $file eq ""}]
    }
    if {![string is boolean -strict $measure]} {
        ::irloop::fail "emit: -measure takes 0 or 1, not '$measure'"
    }
    if {$measure && $file ne ""} {
        ::irloop::fail "emit: a record named by -record is drawn only, never measured"
    }
    check_kit
    set space [topology::for_cell $cell]
    set record [record::read $cell $file]
    if {[dict get $record topology] ne [topology::of $cell]} {
        ::irloop::fail "sizes record of $cell names topology [dict get $record topology]"
    }
    set sizes [dict get $record devices]
    if {[dict exists $record start load]} {
        set load [dict get $record start load]
        if {![string is double -strict $load] || $load <= 0} {
            ::irloop::fail "sizes record of $cell starts from a load of '$load' minimum inverters"
        }
    }
    ${space}::check $cell $sizes
    range::check $cell $record
    set source [file join cells $cell $cell.sizes.tcl]
    if {$file ne ""} {
        set source $file
    }

    # every view is written to a staging folder first and moved in only
    # when all of them exist, so a failure leaves the old views in place
    set stage [file join $into .stage $cell]
    file delete -force $stage
    file mkdir $stage
    set here [pwd]
    cd $stage
    set failed [catch {
        ${space}::draw $cell $sizes
        cellname timestamp $cell 1
        save $cell
        lef write $cell
        gds write $cell
        write_file $cell.cdl [netlist::cdl $cell $space $sizes $source]
    } message options]
    cd $here
    emit::clear_cells
    if {$failed} {
        file delete -force $stage
        catch {file delete [file join $into .stage]}
        if {[dict get $options -errorcode] eq "IRLOOP"} {
            return -code error -errorcode IRLOOP $message
        }
        ::irloop::fail "emit $cell: [lindex [split $message \n] 0]"
    }
    foreach view {mag cdl lef gds} {
        if {![file exists [file join $stage $cell.$view]]} {
            file delete -force $stage
            ::irloop::fail "emit $cell wrote no $view view"
        }
    }

    # the GDS is never committed: from the project's own root it goes to build/
    set gds [file join $into gds]
    if {$into eq $::irloop::home} {
        set gds [file join $into build gds]
    }
    file mkdir [file join $into cells $cell] $gds [file join $into lef]
    set library [file join $into lef irpulse.lef]
    lef::merge $library [file join $stage $cell.lef] $cell
    file rename -force [file join $stage $cell.mag] [file join $into cells $cell $cell.mag]
    file rename -force [file join $stage $cell.cdl] [file join $into cells $cell $cell.cdl]
    file rename -force [file join $stage $cell.gds] [file join $gds $cell.gds]
    file delete -force $stage
    catch {file delete [file join $into .stage]}
    puts "irloop: emitted $cell into $into"
    if {$measure && [dict get [${space}::model] kind] eq "ff"} {
        emit::store_figures $cell $corners
    }
    return $cell
}

namespace eval ::irloop::emit {}

# measures the emitted cell on the netlist that signoff extract writes from
# the rebuilt layout, and stores the figures in its sizes record beside
# those of its logical-effort start
proc ::irloop::emit::store_figures {cell corners} {
    package require md5
    set home $::irloop::home
    set record [::irloop::record::read $cell]
    set load [expr {16 * [::irloop::effort::drive $cell]}]
    if {[dict exists $record start load]} {
        set load [dict get $record start load]
    }
    set base [file join $home build irloop $cell]

    # a start that a run at another load replaced has no figures yet; it is
    # drawn and measured first, so the cell's own netlist is extracted last
    set plan [start_plan $cell $record]
    if {$plan eq "measure"} {
        set folder [file join $base start]
        file delete -force $folder
        file mkdir $folder
        lassign [::irloop::effort::widths $cell [dict get $record start load] [dict get $record start corner]] sizes
        draw_start $cell $sizes $folder

        # signoff extract holds the layout to the committed schematic, so the
        # start's schematic stands in for the cell's while its start is
        # extracted
        set space [::irloop::topology::for_cell $cell]
        set schematic [file join $home cells $cell $cell.cdl]
        set own [::irloop::read_file $schematic]
        ::irloop::write_file $schematic [::irloop::netlist::cdl $cell $space $sizes "the logical-effort start of $cell"]
        set failed [catch {signoff_netlist $cell [file join $folder $cell.mag]} netlist]
        ::irloop::write_file $schematic $own
        if {$failed} {
            ::irloop::fail "emit $cell: its start: [lindex [split $netlist \n] 0]"
        }
        file copy -force $netlist [file join $folder $cell.spice]
        set start_figures [dict create]
        dict for {corner values} [::irloop::measure $cell -netlist [file join $folder $cell.spice] \
                -layout [file join $folder $cell.mag] -corners $corners -load $load -set full \
                -dir [file join $folder emit]] {
            if {[dict exists $values rejected]} {
                ::irloop::fail "emit $cell: its start [dict get $values rejected]"
            }
            dict set start_figures $corner [dict remove $values seconds]
        }
        puts "irloop: measured the start of $cell, which the record held no figures of"
    }
    set netlist [signoff_netlist $cell [file join $home cells $cell $cell.mag]]
    set full [::irloop::measure $cell -netlist $netlist -corners $corners -load $load -set full \
        -dir [file join $base emit]]
    set metric [::irloop::measure $cell -netlist $netlist -corners $corners -load $load -set metric \
        -dir [file join $base metric] -jobs 1]
    set reject [::irloop::measure $cell -netlist $netlist -corners $corners -load $load -set reject \
        -dir [file join $base reject] -jobs 1]
    set figures [dict create]
    set seconds [dict create]
    dict for {corner values} $full {
        if {[dict exists $values rejected]} {
            ::irloop::fail "emit $cell: [dict get $values rejected]"
        }
        dict set seconds $corner full [dict get $values seconds]
        set candidate [dict get $reject $corner seconds]
        if {[dict exists $metric $corner]} {
            set candidate [format %.1f [expr {$candidate + [dict get $metric $corner seconds]}]]
        }
        dict set seconds $corner candidate $candidate
        dict set figures $corner [dict remove $values seconds]
    }
    set costs {}
    set total 0.0
    dict for {corner times} $seconds {
        lappend costs "$corner [dict get $times full] s full, [dict get $times candidate] s candidate"
        set total [expr {$total + [dict get $times candidate]}]
    }
    puts "irloop: one measurement of $cell on one core: [join $costs {; }]; a candidate's set at\
        [llength $corners] corners [format %.1f $total] s of the 120 s budget for a whole candidate"

    # Magic's Tcl has no clock command, so the date comes from date(1)
    dict set record measured [dict create \
        run "irloop::emit $cell, [exec date -u +%Y-%m-%d], [ngspice_version]" \
        netlist build/extracted/$cell.spice \
        md5 [string tolower [md5::md5 -hex -file $netlist]] \
        load $load seconds $seconds]
    dict set record figures $figures

    # the start's figures are these while the cell stands at its start
    switch -- $plan {
        same    { dict set record start_figures $figures }
        measure { dict set record start_figures $start_figures }
    }
    set header "generated by irloop::emit $cell"
    if {[dict exists $record run command]} {
        set header "generated by [dict get $record run command] (widths) and irloop::emit $cell (figures)"
    } elseif {[dict exists $record start corner]} {
        set header "generated by irloop::effort $cell -load [dict get $record start load]\
            -corner [dict get $record start corner] -record (widths) and irloop::emit $cell (figures)"
    }
    ::irloop::write_file [::irloop::record::path $cell] [::irloop::record::format_record $record $header]
    puts "irloop: stored the figures of $cell in [::irloop::record::path $cell]"
}

# what emit does for the start's figures: "same" when the cell stands at
# its start, "kept" when the record holds them, "measure" when it does not,
# and "none" for a record without a logical-effort start
proc ::irloop::emit::start_plan {cell record} {
    if {![dict exists $record start corner] || ![dict exists $record start load]} {
        return none
    }
    set start [dict get $record start]
    lassign [::irloop::effort::widths $cell [dict get $start load] [dict get $start corner]] sizes
    if {[same_sizes $sizes [dict get $record devices]]} {
        return same
    }
    if {[dict exists $record start_figures]} {
        return kept
    }
    return measure
}

# the start's layout, drawn in FOLDER by this Magic session
proc ::irloop::emit::draw_start {cell sizes folder} {
    set space [::irloop::topology::for_cell $cell]
    set here [pwd]
    cd $folder
    set failed [catch {
        ${space}::draw $cell $sizes
        cellname timestamp $cell 1
        save $cell
    } message]
    cd $here
    clear_cells
    if {$failed || ![file exists [file join $folder $cell.mag]]} {
        ::irloop::fail "emit $cell: its start could not be drawn ([lindex [split $message \n] 0])"
    }
}

# every cell of the session deleted, so the next draw starts afresh
proc ::irloop::emit::clear_cells {} {
    foreach other [cellname list allcells] {
        if {$other ne "(UNNAMED)"} {
            catch {cellname delete $other}
        }
    }
}

# the netlist that signoff extract writes from LAYOUT, placed where the
# configuration reads the cell
proc ::irloop::emit::signoff_netlist {cell layout} {
    set home $::irloop::home
    file mkdir [file join $home build cells $cell]
    file copy -force $layout [file join $home build cells $cell $cell.mag]
    set here [pwd]
    cd $home
    set failed [catch {exec signoff extract signoff/irpulse.toml $cell 2>@1} message]
    cd $here
    if {$failed} {
        ::irloop::fail "emit $cell: signoff extract failed ([lindex [split [string trim $message] \n] end])"
    }
    return [file join $home build extracted $cell.spice]
}

proc ::irloop::emit::same_sizes {one other} {
    if {[lsort [dict keys $one]] ne [lsort [dict keys $other]]} {
        return 0
    }
    dict for {device size} $one {
        set theirs [dict get $other $device]
        if {[lsort [dict keys $size]] ne [lsort [dict keys $theirs]]} {
            return 0
        }
        dict for {key value} $size {
            if {$value != [dict get $theirs $key]} {
                return 0
            }
        }
    }
    return 1
}

proc ::irloop::emit::ngspice_version {} {
    if {[catch {exec ngspice -v} text] && ![regexp {ngspice-\S+} $text]} {
        ::irloop::fail "emit: cannot run ngspice -v"
    }
    if {![regexp {ngspice-[0-9A-Za-z.+]+} $text version]} {
        ::irloop::fail "emit: ngspice -v printed no version"
    }
    return $version
}
