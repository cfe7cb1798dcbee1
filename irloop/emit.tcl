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
    foreach {option value} $args {
        switch -- $option {
            -into   { set into [file normalize $value] }
            default { ::irloop::fail "emit: unknown option $option" }
        }
    }
    check_kit
    set space [topology::for_cell $cell]
    set record [record::read $cell]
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
    set source [file join cells $cell $cell.sizes.tcl]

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
    foreach other [cellname list allcells] {
        if {$other ne "(UNNAMED)"} {
            catch {cellname delete $other}
        }
    }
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
    return $cell
}
