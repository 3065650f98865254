# ==============================================================================
# no_sink_series.tcl    Ladder sizing whose ladder lacks sink_series
# ==============================================================================

i_bias          0.8e-9
bias_unit       mirror_unit
ref_series      4
ref_parallel    1

ladder {
    diode_series    2
    diode_parallel  1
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
