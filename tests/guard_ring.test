# ==============================================================================
# guard_ring.test    The guard-ring check on good and broken rings
# ==============================================================================

package require tcltest 2.5
namespace import tcltest::*
source [file join [file dirname [info script]] common.tcl]

set work  [scratch guard_ring]
set cases [file join $root tests cases guard_ring]

proc guard {mag} {
    set gds [file join $::work [file rootname [file tail $mag]].gds]
    husgen::cells::gds $mag $gds [list [file join $::root cells] $::cases]
    husgen::cells::guard $gds
}

test guard-unit "the unit pfet passes" -body {
    guard [file join $root cells pfet_unit.mag]
} -result "guard_ring: PASS pfet_unit: 1 pfet in closed, contacted n-tap rings"

test guard-deleted "a deleted ring fails" -body {
    guard [file join $cases no_ring.mag]
} -returnCodes error -match glob -result "*FAIL no_ring: pfet at (0.000, 0.000) um has no closed n-tap ring in its own n-well*"

test guard-gap "a ring with a 0.2 um gap in its tap fails" -body {
    guard [file join $cases ring_gap.mag]
} -returnCodes error -match glob -result "*FAIL ring_gap: pfet at (0.000, 0.000) um has no closed n-tap ring in its own n-well*"

test guard-separate-well "a ring in a well apart from the pfet's own fails" -body {
    guard [file join $cases separate_well.mag]
} -returnCodes error -match glob -result "*FAIL separate_well: pfet at (0.000, 0.000) um has no closed n-tap ring in its own n-well*"

# Licons 0.92 um apart leave the middle 0.46 um from both, 0.02 um of edge
# past the 0.45 um limit; 0.88 um apart stays 0.01 um inside it.
test guard-contact-gap-over "tap licons 0.92 um apart fail" -body {
    guard [file join $cases contact_gap_092.mag]
} -returnCodes error -match glob -result "*FAIL contact_gap_092: * has 0.020 um of ring farther than 0.45 um from a tap contact*"

test guard-contact-gap-under "tap licons 0.88 um apart pass" -body {
    guard [file join $cases contact_gap_088.mag]
} -match glob -result "guard_ring: PASS contact_gap_088: 1 pfet*"

test guard-bare-right "a bare unit right of a ringed one fails" -body {
    guard [file join $cases two_units_bare_right.mag]
} -returnCodes error -match glob -result "*FAIL two_units_bare_right: pfet at (7.000, 0.000) um has no closed n-tap ring in its own n-well*"

test guard-bare-left "a bare unit left of a ringed one fails" -body {
    guard [file join $cases two_units_bare_left.mag]
} -returnCodes error -match glob -result "*FAIL two_units_bare_left: pfet at (0.000, 0.000) um has no closed n-tap ring in its own n-well*"

# Nested rings: the ring nearest the pfet is judged, whichever of the two is
# the bare one.
test guard-nested-outer-bare "a good unit ring inside a poorly contacted ring passes" -body {
    guard [file join $cases nested_outer_bare.mag]
} -match glob -result "guard_ring: PASS nested_outer_bare: 1 pfet*"

test guard-nested-inner-bare "a poorly contacted unit ring inside a good ring fails" -body {
    guard [file join $cases nested_inner_bare.mag]
} -returnCodes error -match glob -result "*FAIL nested_inner_bare: * has 0.020 um of ring farther than 0.45 um*"

test guard-no-transistor "a layout with no pfet or nfet fails" -body {
    guard [file join $root cells mim_unit.mag]
} -returnCodes error -match glob -result "*FAIL mim_unit: no pfet or nfet found*"

# ------------------------------------------------------------------------------
# nfets in p-tap rings
# ------------------------------------------------------------------------------

test guard-nfet-unit "the unit nfet passes" -body {
    guard [file join $root cells nfet_unit.mag]
} -result "guard_ring: PASS nfet_unit: 1 nfet in closed, contacted p-tap rings"

test guard-switch "the precharge switch passes" -body {
    guard [file join $root cells precharge_switch.mag]
} -result "guard_ring: PASS precharge_switch: 1 nfet in closed, contacted p-tap rings"

test guard-nfet-deleted "an nfet whose p-tap ring is deleted fails" -body {
    guard [file join $cases nfet_no_ring.mag]
} -returnCodes error -match glob -result "*FAIL nfet_no_ring: nfet at (0.000, 0.000) um has no closed p-tap ring*"

test guard-nfet-gap "a p-tap ring with a 0.2 um gap in its tap fails" -body {
    guard [file join $cases nfet_ring_gap.mag]
} -returnCodes error -match glob -result "*FAIL nfet_ring_gap: nfet at (0.000, 0.000) um has no closed p-tap ring*"

test guard-nfet-ntap "an nfet in a ring of n-tap fails" -body {
    guard [file join $cases nfet_ntap_ring.mag]
} -returnCodes error -match glob -result "*FAIL nfet_ntap_ring: nfet at (0.000, 0.000) um has no closed p-tap ring*"

test guard-nfet-contact-gap-over "p-tap licons 0.92 um apart fail" -body {
    guard [file join $cases nfet_contact_gap_092.mag]
} -returnCodes error -match glob -result "*FAIL nfet_contact_gap_092: nfet at * has 0.020 um of ring farther than 0.45 um from a tap contact*"

test guard-nfet-contact-gap-under "p-tap licons 0.88 um apart pass" -body {
    guard [file join $cases nfet_contact_gap_088.mag]
} -match glob -result "guard_ring: PASS nfet_contact_gap_088: 1 nfet*"

test guard-nfet-nested-outer-bare "a good nfet ring inside a poorly contacted p-tap ring passes" -body {
    guard [file join $cases nfet_nested_outer_bare.mag]
} -match glob -result "guard_ring: PASS nfet_nested_outer_bare: 1 nfet*"

test guard-nfet-nested-inner-bare "a poorly contacted nfet ring inside a good p-tap ring fails" -body {
    guard [file join $cases nfet_nested_inner_bare.mag]
} -returnCodes error -match glob -result "*FAIL nfet_nested_inner_bare: nfet * has 0.020 um of ring farther than 0.45 um*"

# One kind ringed beside the other bare, in both orders
test guard-mixed-bare-nfet "a bare nfet beside a ringed pfet fails" -body {
    guard [file join $cases mixed_bare_nfet.mag]
} -returnCodes error -match glob -result "*FAIL mixed_bare_nfet: nfet at (7.000, 0.000) um has no closed p-tap ring*"

test guard-mixed-bare-pfet "a bare pfet beside a ringed nfet fails" -body {
    catch {guard [file join $cases mixed_bare_pfet.mag]} message
    list [string match "*FAIL mixed_bare_pfet: pfet at (7.000, 0.000) um has no closed n-tap ring in its own n-well*" $message] \
        [string match "*nfet*" $message]
} -result {1 0}

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

test guard-missing "a missing GDS fails" -body {
    husgen::cells::guard [file join $work nothere.gds]
} -returnCodes error -match glob -result "*guard_ring: FAIL cannot read*nothere.gds*"

test guard-garbled "a garbled GDS fails" -setup {
    set garbled [file join $work garbled.gds]
    set handle [open $garbled w]
    puts $handle "not a stream file"
    close $handle
} -body {
    husgen::cells::guard $garbled
} -returnCodes error -match glob -result "*guard_ring: FAIL cannot read*garbled.gds*"

cleanupTests
