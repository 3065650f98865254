# ==============================================================================
# thd.tcl    THD bench of the shaper and its amplitude search
# ==============================================================================

namespace eval husgen::benches {
    variable thd_settle         8       ;# periods before the analysed ones
    variable thd_periods        4       ;# whole periods analysed
    variable thd_steps          256     ;# largest time step, as a part of a period
    variable thd_harmonics      9       ;# highest harmonic in the THD
    variable thd_first          30e-3   ;# differential peak amplitude of the first run (V)
    variable thd_target         1       ;# THD that the search aims at (%)
    variable thd_low            0.9     ;# band of the confirming run (%)
    variable thd_high           1.1
}

# ------------------------------------------------------------------------------
# Transient and Fourier lines
# ------------------------------------------------------------------------------

# Control lines that set the timing of every run from the control variable
# thd_fc, the sine frequency in Hz.
proc husgen::benches::thd_settings {} {
    variable thd_settle
    variable thd_periods
    variable thd_steps
    variable thd_harmonics

    # fourier analyses the last period of its fundamental, so the fundamental
    # is fc over the count of analysed periods and harmonic k of the sine is
    # its harmonic k times that count.
    return [list \
        "set nfreqs = [expr {$thd_harmonics * $thd_periods + 1}]" \
        "set fourgridsize = [expr {$thd_steps * $thd_periods}]" \
        "set polydegree = 1" \
        "let thd_period = 1 / \$thd_fc" \
        "let thd_step = thd_period / $thd_steps" \
        "let thd_stop = [expr {$thd_settle + $thd_periods}] * thd_period" \
        "let thd_fundamental = \$thd_fc / $thd_periods" \
        "set thd_step = \"\$&thd_step\"" \
        "set thd_stop = \"\$&thd_stop\"" \
        "set thd_fundamental = \"\$&thd_fundamental\""]
}

# Control lines of run index: a differential sine of peak amplitude
# $thd_aINDEX (V) on Vip and Vin, the transient from the operating point,
# and the THD of output in % as the vector thdINDEX_pct and the variable
# thd_INDEX. The Fourier vector is named after the count of fourier
# commands, so run index must be the deck's fourier command of that count.
proc husgen::benches::thd_run {index output} {
    variable thd_periods
    variable thd_harmonics
    set vector fourier${index}1
    set fundamental "$vector\[1\]\[$thd_periods\]"
    set terms {}
    for {set harmonic 2} {$harmonic <= $thd_harmonics} {incr harmonic} {
        set bin "$vector\[1\]\[[expr {$harmonic * $thd_periods}]\]"
        lappend terms "$bin * $bin"
    }
    return [list \
        "let thd_half = \$thd_a$index / 2" \
        "set thd_half = \"\$&thd_half\"" \
        "alter @vip\[sin\] = \[ 0 \$thd_half \$thd_fc \]" \
        "alter @vin\[sin\] = \[ 0 -\$thd_half \$thd_fc \]" \
        "tran \$thd_step \$thd_stop 0 \$thd_step" \
        "let vin = v(inp) - v(inn)" \
        "let vd = $output" \
        "fourier \$thd_fundamental vd" \
        "let vin${index}_mv = 1e3 * \$thd_a$index" \
        "let thd${index}_pct = 100 * sqrt([join $terms { + }]) / $fundamental" \
        "print vin${index}_mv thd${index}_pct" \
        "set thd_$index = \"\$&thd${index}_pct\""]
}

# Control lines of the next amplitudes. HD3 grows as the square of the
# amplitude, so the second run is placed by that law from the first, and the
# third by the line through both in log THD against log amplitude. Runs at
# nearly the same amplitude give no slope and keep the square law.
proc husgen::benches::thd_second {} {
    variable thd_target
    return [list "let thd_a2 = \$thd_a1 * sqrt($thd_target / \$thd_1)" \
        "set thd_a2 = \"\$&thd_a2\""]
}

proc husgen::benches::thd_third {} {
    variable thd_target
    return [list \
        "let thd_span = ln(\$thd_a2 / \$thd_a1)" \
        "let thd_slope = 2" \
        "if abs(thd_span) > 1e-3" \
        "  let thd_slope = ln(\$thd_2 / \$thd_1) / thd_span" \
        "end" \
        "if thd_slope <= 0" \
        "  echo \"Error: thd: THD does not grow with amplitude, \$thd_1 % at \$thd_a1 V and \$thd_2 % at \$thd_a2 V\"" \
        "  let thd_slope = 2" \
        "end" \
        "let thd_a3 = \$thd_a2 * exp(ln($thd_target / \$thd_2) / thd_slope)" \
        "set thd_a3 = \"\$&thd_a3\""]
}

# Control lines that print the confirmed amplitude and THD from the vectors
# vin3_mv and thd3_pct, and void the run when that THD is outside the band.
proc husgen::benches::thd_confirm {} {
    variable thd_low
    variable thd_high
    return [list "let vin_1pct_mv = vin3_mv" "let thd_pct = thd3_pct" \
        "print vin_1pct_mv thd_pct" \
        "if thd_pct < $thd_low or thd_pct > $thd_high" \
        "  echo \"Error: thd: the confirming run gives \$&thd_pct % THD at \$&vin_1pct_mv mV, outside $thd_low to $thd_high %\"" \
        "end"]
}

# Control lines of the search for the amplitude of 1 % THD, in three runs:
# the first amplitude, the square law and the confirming run. The raw
# vectors of the confirming run are written to thd.txt.
proc husgen::benches::thd_lines {output} {
    variable thd_first
    return [list {*}[thd_settings] "set wr_singlescale" "set wr_vecnames" \
        "set thd_a1 = [format %.6g $thd_first]" {*}[thd_run 1 $output] \
        {*}[thd_second] {*}[thd_run 2 $output] \
        {*}[thd_third] {*}[thd_run 3 $output] \
        {*}[thd_confirm] "wrdata thd.txt vin vd"]
}

# Control lines of dr_db, the rms input at 1 % THD over the input noise in
# the control variable noise_uvrms, as a power ratio.
proc husgen::benches::dynamic_range_lines {} {
    return [list "let dr_db = 20 * log10(1e3 * vin_1pct_mv / sqrt(2) / \$noise_uvrms)" "print dr_db"]
}

# Control lines of fom_j, the figure of merit of the single-branch paper's
# Eq. 1, P / (N fc DR), for a filter of order N. P is taken from an
# operating point of its own at the end, because the first one's vectors are
# gone by then.
proc husgen::benches::merit_lines {order} {
    return [list "set thd_dr = \"\$&dr_db\"" "op" \
        "let fom_j = v(vdd) * -i(Vdd) / ($order * \$thd_fc * 10^(\$thd_dr / 10))" "print fom_j"]
}

# ------------------------------------------------------------------------------
# THD bench of the shaper
# ------------------------------------------------------------------------------

# Bench lines after the subcircuits: the ac bench, whose fc sets the sine,
# the input noise, the amplitude search, the dynamic range and the figure of
# merit, with .end.
# A vector is not seen after the next analysis, so fc and the noise are kept
# in control variables. These hold six digits, and the sine runs at exactly
# the printed sine_hz, which a re-measurement must take instead of fc_hz.
proc husgen::benches::thd_bench {sizes} {
    husgen::sizes::ladder $sizes
    return [list {*}[shaper_ac $sizes] "set thd_fc = \"\$&fc_hz\"" "echo sine_hz = \$thd_fc" \
        {*}[noise_lines] "set noise_uvrms = \"\$&vin_uvrms\"" \
        {*}[thd_lines "v(outp) - v(outn)"] {*}[dynamic_range_lines] \
        {*}[merit_lines [expr {2 * [llength [dict get $sizes sections]]}]] ".endc" "" ".end"]
}

# The thd bench of the shaper as signoff runs it.
proc husgen::benches::thd {sizes} {
    return [shaper_deck $sizes thd "thd bench of the shaper" [thd_bench $sizes]]
}

# The thd bench at corner, standalone: the shaper on its schematic and the
# bench.
proc husgen::benches::thd_check {sizes corner vdd} {
    return [shaper_standalone $sizes thd "thd bench of the shaper" $corner $vdd [thd_bench $sizes]]
}
