# ==============================================================================
# low_current.tcl    Ladder sizes at 20 pA, band under the sweep
# ==============================================================================
#
# The ladder study sizes with I_B cut from 0.9 nA to 20 pA. The shaper's
# centre falls to about 25 Hz at tt, so its lower -3 dB edge lies under the
# 10 Hz start of the ac sweep.

i_bias          0.02e-9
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
