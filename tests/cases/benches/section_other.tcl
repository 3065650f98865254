# ==============================================================================
# section_other.tcl    Unequal counts for the bench writer tests
# ==============================================================================
#
# A copy of the plain study sizes with other counts. The reference and the two
# MB legs differ in both series and parallel count, so a ratio taken upside
# down or from the wrong section gives another current.

i_bias          1.2e-9
bias_unit       pfet_unit
ref_series      24
ref_parallel    2

ladder {
    diode_series    3
    diode_parallel  2
    sink_series     2
    sink_parallel   1
}

section1 {
    m1_series       1
    m1_parallel     3
    m2_series       1
    m2_parallel     2
    mb_series       8
    mb_parallel     3
    c1_units        12
    c2_units        4
}

section2 {
    m1_series       1
    m1_parallel     3
    m2_series       1
    m2_parallel     2
    mb_series       12
    mb_parallel     2
    c1_units        12
    c2_units        4
}
