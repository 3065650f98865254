# ==============================================================================
# tune.tcl    Tuning range bench of the shaper
# ==============================================================================

namespace eval husgen::benches {
    # Search of IREF, in octaves about its nominal value
    variable tune_bound         5
    variable tune_walk          0.5
    variable tune_steps         4

    # ac sweep of every trial
    variable tune_per_decade    25
    variable tune_start         1
    variable tune_stop          1meg
}

# The ac bench's device lines with IREF scaled by the parameter scale, and
# its control lines of the operating point up to vsd_margin_mv, as
# {devices margin}.
proc husgen::benches::tune_parts {sizes} {
    return [list [list ".param scale=1" {*}[shaper_devices $sizes "ptat * scale"]] [operating_lines $sizes]]
}

# Control lines of one trial at $tune_trial octaves from nominal. They set
# tune_works to 1 when every string keeps 4 U_T of V_SD and both -3 dB edges
# of the cascade lie inside the sweep, and then set tune_fc and keep the
# greatest and least peak of the working trials in tune_top and tune_bottom.
# The measures run only once both edges are known to exist, so none can
# fail. An edge must lie past the first step of the sweep and before the
# last, because the meas of ngspice-45 misplaces a crossing in the first step
# (at 0.98 Hz for one between 1 and 1.1 Hz).
proc husgen::benches::tune_trial {margin} {
    variable tune_per_decade
    variable tune_start
    variable tune_stop
    variable edge_db
    return [list \
        "let tune_scale = exp(0.6931471805599453 * (\$tune_trial))" \
        "set tune_scale = \"\$&tune_scale\"" \
        "alterparam scale=\$tune_scale" \
        "reset" "op" {*}$margin \
        "set tune_margin = \"\$&vsd_margin_mv\"" \
        "ac dec $tune_per_decade $tune_start $tune_stop" \
        "let gain_db = vdb(outp, outn)" \
        "let tune_peak = vecmax(gain_db)" \
        "let tune_edge = tune_peak - $edge_db" \
        "let tune_last = length(gain_db) - 1" \
        "set tune_works = 0" \
        "if \$tune_margin ge 0 and vecmax(gain_db\[0,1\]) lt tune_edge and vecmax(gain_db\[tune_last-1,tune_last\]) lt tune_edge" \
        "  meas ac tune_low when gain_db=tune_edge rise=1" \
        "  meas ac tune_high when gain_db=tune_edge fall=1" \
        "  let tune_fc = sqrt(tune_low * tune_high)" \
        "  set tune_fc = \"\$&tune_fc\"" \
        "  set tune_works = 1" \
        "  let tune_kept = [greatest (\$tune_top) tune_peak]" \
        "  set tune_top = \"\$&tune_kept\"" \
        "  let tune_kept = [least (\$tune_bottom) tune_peak]" \
        "  set tune_bottom = \"\$&tune_kept\"" \
        "end"]
}

proc husgen::benches::tune_indent {lines} {
    return [lmap line $lines {string cat "  " $line}]
}

# Bench lines of the tune bench after the subcircuits, with .end. Each side
# walks out from nominal in equal steps up to its bound and stops at the
# first trial that fails, then bisects between that trial and the last that
# worked. The V_SD margin need not fall steadily away from nominal (at tt_hot
# it dips under zero above nominal and recovers at higher IREF), so a
# bisection from the bound alone could take a range with a hole in it. A
# bound that works ends its side and counts as its extreme.
proc husgen::benches::tune_bench {sizes} {
    variable tune_bound
    variable tune_walk
    variable tune_steps
    husgen::sizes::ladder $sizes
    lassign [tune_parts $sizes] devices margin
    set trial [tune_trial $margin]
    set walks [expr {round($tune_bound / $tune_walk)}]

    # A trial that fails closes the walk and bounds the bisection.
    set judged [list {*}$trial \
        "if \$tune_works eq 1" \
        "  set tune_good = \$tune_trial" \
        "  set tune_good_fc = \$tune_fc" \
        "else" \
        "  set tune_bad = \$tune_trial" \
        "  set tune_open = 0" \
        "end"]

    # walk and bisection either side of nominal
    set side [list \
        "set tune_good = 0" \
        "set tune_good_fc = \$tune_nominal_fc" \
        "set tune_open = 1" \
        "set tune_index = 1" \
        "repeat $walks" \
        "  if \$tune_open eq 1" \
        "    let tune_next = $tune_walk * \$tune_side * \$tune_index" \
        "    set tune_trial = \"\$&tune_next\"" \
        {*}[tune_indent [tune_indent $judged]] \
        "    let tune_next = \$tune_index + 1" \
        "    set tune_index = \"\$&tune_next\"" \
        "  end" \
        "end" \
        "repeat $tune_steps" \
        "  if \$tune_open eq 0" \
        "    let tune_next = ((\$tune_good) + (\$tune_bad)) / 2" \
        "    set tune_trial = \"\$&tune_next\"" \
        {*}[tune_indent [tune_indent $judged]] \
        "  end" \
        "end" \
        "if \$tune_side lt 0" \
        "  set tune_min = \$tune_good" \
        "  set tune_min_fc = \$tune_good_fc" \
        "else" \
        "  set tune_max = \$tune_good" \
        "  set tune_max_fc = \$tune_good_fc" \
        "end"]

    # Every trial that works lies between the extremes, so K's spread is
    # taken over all of them, the walk's steps included.
    set figures [list \
        "let fc_min_hz = \$tune_min_fc" \
        "let fc_max_hz = \$tune_max_fc" \
        "let k_spread_db = \$tune_top - (\$tune_bottom)" \
        "let scale_min = exp(0.6931471805599453 * (\$tune_min))" \
        "let scale_max = exp(0.6931471805599453 * (\$tune_max))" \
        "print fc_min_hz fc_max_hz k_spread_db scale_min scale_max"]

    set lines [list {*}$devices "" ".control" "set num_threads=1" \
        "* nominal reference" "set tune_top = -1e9" "set tune_bottom = 1e9" \
        "set tune_trial = 0" {*}$trial \
        "if \$tune_works eq 0" \
        "  echo \"Error: tune: the shaper does not work at the nominal IREF (V_SD margin \$tune_margin mV)\"" \
        "else" \
        "  set tune_nominal_fc = \$tune_fc" \
        "  * below and above nominal" \
        "  foreach tune_side -1 1" \
        {*}[tune_indent [tune_indent $side]] \
        "  end" \
        {*}[tune_indent $figures] \
        "end" \
        ".endc" "" ".end"]
    return $lines
}

# The tune bench of the shaper as signoff runs it.
proc husgen::benches::tune {sizes} {
    return [shaper_deck $sizes tune "tune bench of the shaper" [tune_bench $sizes]]
}

# The tune bench at corner, standalone: the shaper on its schematic and the
# bench.
proc husgen::benches::tune_check {sizes corner vdd} {
    return [shaper_standalone $sizes tune "tune bench of the shaper" $corner $vdd [tune_bench $sizes]]
}
