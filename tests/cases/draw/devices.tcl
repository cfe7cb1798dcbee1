# draws each device of the list alone, wires every contact and gate where
# the drawing code says they are, and saves it with Magic's DRC count
foreach {kind w nf} $::cases {
    set cell [string toupper $kind]_[string map {. P} $w]_$nf
    if {[catch {
        ::irloop::draw::begin $cell
        set geometry [::irloop::draw::mos $kind dev 5 5 $w $nf]

        # a Metal1 strap on each contact and a poly stub on each gate, large
        # enough for the area rules (M1.d, Gat.e)
        lassign [dict get $geometry strip] low high
        foreach x [dict get $geometry contacts] {
            ::irloop::draw::rect metal1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] [expr {max($high, $low + 0.40)}]
        }
        set stub [lindex [dict get $geometry poly] 1]
        foreach x [dict get $geometry gates] {
            ::irloop::draw::rect poly [expr {$x - 0.065}] [dict get $geometry top] [expr {$x + 0.065}] [expr {$stub + 0.40}]
        }

        file delete -force $::irloop::draw::devices
        select top cell
        flatten -nolabels $cell
        load $cell
        select top cell
        drc check
        drc catchup
        set errors [drc list count total]
        cellname timestamp $cell 1
        save $cell
    } message]} {
        puts "refused $kind $w $nf [lindex [split $message \n] 0]"
        continue
    }
    puts [list drawn $kind $w $nf $cell $errors $geometry]
}
