# ==============================================================================
# bad_bias_unit.tcl    Ladder sizing with a bias cell that is no pfet
# ==============================================================================

i_bias          0.8e-9
bias_unit       nfet_unit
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
