# ==============================================================================
# odd_c1.tcl    Sizing with an odd C1 count, which cannot split in halves
# ==============================================================================

i_bias          0.6e-9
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
    c1_units        21
    c2_units        2
}
