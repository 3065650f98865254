# ==============================================================================
# section_plain.tcl    Sizes of the plain study sections, per section
# ==============================================================================
#
# The sizes of the plain study, which the window report and the Eq. 11
# comparison read. Device sizes are counts of 1/1 unit pfets (units in series for length, strings in
# parallel for width) and capacitors are counts of 10 x 10 um MiM units, split
# into two halves with swapped plates.

i_bias          0.79e-9
bias_unit       pfet_unit
ref_series      32
ref_parallel    1

section1 {
    m1_series       2
    m1_parallel     1
    m2_series       2
    m2_parallel     1
    mb_series       16
    mb_parallel     2
    c1_units        20
    c2_units        2
}

section2 {
    m1_series       2
    m1_parallel     1
    m2_series       2
    m2_parallel     1
    mb_series       16
    mb_parallel     2
    c1_units        20
    c2_units        2
}
