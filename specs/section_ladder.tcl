# ==============================================================================
# section_ladder.tcl    Sizes of the ladder-biased sections, per section
# ==============================================================================
#
# The sizes of the ladder study, which the window report and the tests read.
# M1 and M2 are counts of 1/1 unit pfets (units in series for length, strings in
# parallel for width). MB, the mirror reference and the ladder diodes are
# counts of the 1/8 mirror unit, and the ladder sinks of the 1/1 unit nfet.
# Capacitors are counts of 10 x 10 um MiM units, split into two halves with
# swapped plates.

i_bias          0.9e-9
bias_unit       mirror_unit
ref_series      4
ref_parallel    1

ladder {
    diode_series    2
    diode_parallel  1
    sink_series     4
    sink_parallel   1
}

section1 {
    m1_series       2
    m1_parallel     4
    m2_series       2
    m2_parallel     4
    mb_series       2
    mb_parallel     2
    c1_units        28
    c2_units        2
}

section2 {
    m1_series       2
    m1_parallel     4
    m2_series       2
    m2_parallel     4
    mb_series       2
    mb_parallel     2
    c1_units        28
    c2_units        2
}
