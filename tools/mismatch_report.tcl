#!/usr/bin/env tclsh
# ==============================================================================
# mismatch_report.tcl    Mismatch statistics of a signoff sim run
# ==============================================================================
#
# Usage: tclsh tools/mismatch_report.tcl -run FOLDER -samples N -corner NAME
#            -benches LIST -config FILE -command TEXT REPORT

package require csv

set root [file dirname [file dirname [file normalize [info script]]]]

set usage "usage: tclsh tools/mismatch_report.tcl -run FOLDER -samples N -corner NAME\
    -benches LIST -config FILE -command TEXT REPORT"

# Figures read from the run logs when no sampled row holds them
set extra_figures {
    ac.f0_ratio      {}   {centre frequency of section 2 over that of section 1}
    noise.vin_uvrms  uV   {input-referred noise over the -3 dB band}
    thd.dr_db        dB   {rms input at 1 % THD over the input-referred noise}
}

set number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
set listed_outside 20

proc fail {message} {
    return -code error "mismatch_report: $message"
}

proc read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path: no such file"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc is_number {text} {
    return [regexp $::number_pattern $text]
}

# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------

proc options {arguments} {
    if {[llength $arguments] % 2 != 1} {
        fail $::usage
    }
    set names {run samples corner benches config command}
    set values [dict create report [lindex $arguments end]]
    foreach {option value} [lrange $arguments 0 end-1] {
        set name [string range $option 1 end]
        if {[string index $option 0] ne "-" || $name ni $names} {
            fail "$option: unknown option; $::usage"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            fail "-$name missing; $::usage"
        }
    }

    set samples [dict get $values samples]
    if {![string is digit -strict $samples] || $samples < 2} {
        fail "-samples: '$samples' is no count of 2 or more"
    }
    dict set values samples [scan $samples %d]
    if {![regexp {^[A-Za-z0-9_]+$} [dict get $values corner]]} {
        fail "-corner: '[dict get $values corner]' is no corner name"
    }
    set benches [dict get $values benches]
    if {[catch {llength $benches}] || [llength $benches] == 0} {
        fail "-benches: '$benches' names no bench"
    }
    foreach bench $benches {
        if {![regexp {^[A-Za-z0-9_]+$} $bench]} {
            fail "-benches: '$bench' is no bench name"
        }
    }
    return $values
}

# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

# Bracket depth of a TOML value, strings and comments left out
proc depth {text} {
    regsub -all {"(?:[^"\\]|\\.)*"|'[^']*'} $text "" bare
    regsub {#.*$} $bare "" bare
    return [expr {[regexp -all {[\[\{]} $bare] - [regexp -all {[\]\}]} $bare]}]
}

# The value of a TOML line; arrays and inline tables are kept as text.
proc toml_value {text} {
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> value]} {
        return [subst -nocommands -novariables $value]
    }
    if {[regexp {^'([^']*)'\s*(#.*)?$} $text -> value]} {
        return $value
    }
    if {[regexp {^(true|false)\s*(#.*)?$} $text -> value]} {
        return $value
    }
    if {[regexp {^([-+]?[0-9][0-9_]*(\.[0-9_]+)?([eE][-+]?[0-9_]+)?)\s*(#.*)?$} $text -> value]} {
        return [string map {_ ""} $value]
    }
    if {[string index $text 0] in {[ "\{"} && [depth $text] == 0} {
        regsub {\s*#[^\]\}]*$} $text "" text
        return $text
    }
    return -code error "can't read the value '$text'"
}

# Every [[spec]] table of a configuration and of its includes, each a dict
# with the file and line where it starts.
proc read_config {path {seen {}}} {
    set normal [file normalize $path]
    if {$normal in $seen} {
        fail "$path: included twice"
    }
    lappend seen $normal

    set lines [split [read_text $path] \n]
    set specs {}
    set includes {}
    set table ""
    set current {}
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set number [expr {$index + 1}]
        set line [string trim [lindex $lines $index]]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # Table headers
        if {[regexp {^\[\[\s*([A-Za-z0-9_.]+)\s*\]\]\s*(#.*)?$} $line -> name]
                || [regexp {^\[\s*([A-Za-z0-9_.]+)\s*\]\s*(#.*)?$} $line -> name]} {
            if {$table eq "spec"} {
                lappend specs $current
            }
            set table $name
            set current [dict create file $path line $number]
            continue
        }

        # Keys, with arrays and inline tables that run over several lines
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $line -> key text]} {
            fail "$path line $number: can't read '$line'"
        }
        while {[depth $text] > 0 && $index + 1 < [llength $lines]} {
            incr index
            append text " " [string trim [lindex $lines $index]]
        }
        if {[catch {toml_value $text} value]} {
            fail "$path line $number: $key: $value"
        }
        if {$table eq "" && $key eq "include"} {
            if {[string index $value 0] eq "\["} {
                lappend includes {*}[regexp -all -inline {[^\s",\[\]]+} $value]
            } else {
                lappend includes $value
            }
        } elseif {$table eq "spec"} {
            if {[dict exists $current $key]} {
                fail "$path line $number: $key given twice"
            }
            dict set current $key $value
        }
    }
    if {$table eq "spec"} {
        lappend specs $current
    }

    # Rows of the included files come first, as signoff lists them
    set included {}
    foreach include $includes {
        lappend included {*}[read_config [file join $::root $include] $seen]
    }
    return [list {*}$included {*}$specs]
}

# Sampled rows by name and the rows without samples, each checked for what
# the report needs.
proc spec_rows {specs} {
    set sampled [dict create]
    set plain [dict create]
    foreach spec $specs {
        set where "[dict get $spec file] line [dict get $spec line]"
        foreach key {name figure} {
            if {![dict exists $spec $key]} {
                fail "$where: \[\[spec\]\] has no $key"
            }
        }
        set name [dict get $spec name]
        if {![dict exists $spec samples]} {
            dict set plain $name $spec
            continue
        }

        if {![regexp {^([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)$} [dict get $spec figure] -> bench figure]} {
            fail "$where: row $name: figure '[dict get $spec figure]' is no BENCH.NAME"
        }
        if {![dict exists $spec min] && ![dict exists $spec max]} {
            fail "$where: row $name has neither min nor max"
        }
        foreach key {min max} {
            if {[dict exists $spec $key] && ![is_number [dict get $spec $key]]} {
                fail "$where: row $name: $key '[dict get $spec $key]' is no number"
            }
        }
        if {[dict exists $spec statistic]} {
            fail "$where: row $name is judged by its statistic [dict get $spec statistic], which this report does not compute"
        }
        if {[dict exists $sampled $name]} {
            fail "$where: row $name given twice"
        }
        dict set spec bench $bench
        dict set spec name_printed $figure
        dict set sampled $name $spec
    }
    return [list $sampled $plain]
}

# ------------------------------------------------------------------------------
# Run results
# ------------------------------------------------------------------------------

# Samples of every sampled row from values.csv, checked against the run asked
proc read_values {path rows options} {
    set corner [dict get $options corner]
    set count [dict get $options samples]
    set benches [dict get $options benches]

    set lines [split [string trimright [string map {\r ""} [read_text $path]] \n] \n]
    if {[csv::split [lindex $lines 0]] ne {row where value unit netlist}} {
        fail "$path line 1: '[lindex $lines 0]' is not the header row,where,value,unit,netlist"
    }

    set samples [dict create]
    set netlists {}
    for {set index 1} {$index < [llength $lines]} {incr index} {
        set number [expr {$index + 1}]
        set line [lindex $lines $index]
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            fail "$path line $number: '$line' has not the 5 fields of the header"
        }
        lassign $fields row where value unit netlist
        if {![regexp {^(\S+) sample (\S+)$} $where -> sample_corner sample]} {
            continue
        }

        if {![dict exists $rows $row]} {
            fail "$path line $number: row $row has samples but is no sampled row of the configuration"
        }
        set bench [dict get $rows $row bench]
        if {$bench ni $benches} {
            fail "$path line $number: row $row has samples, but its bench $bench is not in -benches"
        }
        if {$sample_corner ne $corner} {
            fail "$path line $number: row $row sample $sample is at $sample_corner, not at $corner"
        }
        if {![string is digit -strict $sample] || [scan $sample %d] < 1} {
            fail "$path line $number: row $row: '$sample' is no sample number"
        }
        set sample [scan $sample %d]
        if {$sample > $count} {
            fail "$path line $number: row $row has sample $sample, past the $count samples asked"
        }
        if {![is_number $value]} {
            fail "$path line $number: row $row sample $sample: '$value' is no number"
        }
        if {[dict exists $samples $row $sample]} {
            fail "$path line $number: row $row sample $sample given twice"
        }
        dict set samples $row $sample $value
        if {$netlist ni $netlists} {
            lappend netlists $netlist
        }
    }

    dict for {row spec} $rows {
        if {[dict get $spec bench] ni $benches} {
            continue
        }
        if {![dict exists $samples $row]} {
            fail "$path: bench [dict get $spec bench] printed no [dict get $spec figure] for row $row"
        }
        for {set sample 1} {$sample <= $count} {incr sample} {
            if {![dict exists $samples $row $sample]} {
                fail "$path: row $row has [dict size [dict get $samples $row]] of $count samples, sample $sample missing"
            }
        }
    }
    return [list $samples $netlists]
}

# One figure of every sample of a bench, from each sample's run.log
proc read_logs {run bench name options} {
    set corner [dict get $options corner]
    set count [dict get $options samples]
    set folder [file join $run spec $bench]

    set found [llength [glob -nocomplain -types d -directory $folder ${corner}_sample_*]]
    if {$found != $count} {
        fail "$folder: $found sample runs at $corner, not the $count asked"
    }

    set values [dict create]
    for {set sample 1} {$sample <= $count} {incr sample} {
        set path [file join $folder ${corner}_sample_$sample run.log]
        set printed [regexp -all -inline -line "^\\s*$name\\s*=\\s*(\\S+)" [read_text $path]]
        if {[llength $printed] == 0} {
            fail "$path: bench $bench printed no $name"
        }
        if {[llength $printed] > 2} {
            fail "$path: bench $bench printed $name [expr {[llength $printed] / 2}] times"
        }
        set value [lindex $printed 1]
        if {![is_number $value]} {
            fail "$path: $name = '$value' is no number"
        }
        dict set values $sample $value
    }
    return $values
}

# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

proc inside {value spec} {
    if {[dict exists $spec min] && $value < [dict get $spec min]} {
        return 0
    }
    if {[dict exists $spec max] && $value > [dict get $spec max]} {
        return 0
    }
    return 1
}

# Distance to the nearer limit, negative past it
proc margin {value spec} {
    set margins {}
    if {[dict exists $spec min]} {
        lappend margins [expr {$value - [dict get $spec min]}]
    }
    if {[dict exists $spec max]} {
        lappend margins [expr {[dict get $spec max] - $value}]
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Mean, sigma with n - 1, least and greatest with their samples. Ties go to
# the lower sample number.
proc statistics {values} {
    set order [lsort -integer [dict keys $values]]
    set count [llength $order]
    set sum 0.0
    foreach sample $order {
        set sum [expr {$sum + [dict get $values $sample]}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach sample $order {
        set squares [expr {$squares + ([dict get $values $sample] - $mean) ** 2}]
    }

    set least [lindex $order 0]
    set greatest $least
    foreach sample $order {
        set value [dict get $values $sample]
        if {$value < [dict get $values $least]} {
            set least $sample
        }
        if {$value > [dict get $values $greatest]} {
            set greatest $sample
        }
    }
    return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] \
        least $least greatest $greatest]
}

# Samples inside the limits, those outside, and the sample of least margin
proc judge {values spec} {
    set order [lsort -integer [dict keys $values]]
    set outside {}
    set worst [lindex $order 0]
    foreach sample $order {
        set value [dict get $values $sample]
        if {![inside $value $spec]} {
            lappend outside $sample
        }
        if {[margin $value $spec] < [margin [dict get $values $worst] $spec]} {
            set worst $sample
        }
    }
    return [dict create inside [expr {[llength $order] - [llength $outside]}] \
        outside $outside worst $worst]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

proc number {value} {
    return [format %.5g $value]
}

proc at_sample {values sample} {
    return "[number [dict get $values $sample]] ($sample)"
}

proc limit_text {spec} {
    if {[dict exists $spec min] && [dict exists $spec max]} {
        return "[dict get $spec min] to [dict get $spec max]"
    }
    if {[dict exists $spec min]} {
        return "at least [dict get $spec min]"
    }
    return "at most [dict get $spec max]"
}

proc unit_of {spec {default ""}} {
    if {[dict exists $spec unit] && [dict get $spec unit] ne ""} {
        return [dict get $spec unit]
    }
    if {$default ne ""} {
        return $default
    }
    return "-"
}

proc yield_text {inside count} {
    return [format "%d/%d (%.1f %%)" $inside $count [expr {100.0 * $inside / $count}]]
}

proc samples_text {samples} {
    set shown [lrange $samples 0 [expr {$::listed_outside - 1}]]
    set text [join $shown ", "]
    if {[llength $samples] > $::listed_outside} {
        append text " and [expr {[llength $samples] - $::listed_outside}] more"
    }
    return $text
}

# Short commit of the work tree, and whether it has changes
proc commit_text {} {
    if {[catch {exec git -C $::root rev-parse --short HEAD} commit]} {
        return "no git commit found"
    }
    if {![catch {exec git -C $::root status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        return "$commit, work tree with uncommitted changes"
    }
    return $commit
}

proc report {options run_facts rows_table extras_table outside_table notes} {
    set lines [list "# Shaper mismatch" "" \
        "<!-- Written by tools/mismatch_report.tcl from the signoff sim run in [dict get $options run].\
Generated file, committed with its generator. Do not edit by hand. -->" "" \
        "The shaper's benches were run at [dict get $options samples] mismatch samples with fixed\
seeds at the [dict get $options corner] corner, on the [join [dict get $options netlists] { and }] netlist.\
Each sample draws its own device mismatch from the PDK's models, and every figure\
below is taken from that one run." "" \
        "## 1 Run" "" \
        "The run that made every figure of this datasheet is given in the following table." "" \
        "| item | value |" "|---|---|"]
    foreach {item value} $run_facts {
        lappend lines "| $item | $value |"
    }

    lappend lines "" "## 2 Rows under mismatch" "" \
        "The rows of the specification that carry samples are judged at every sample in\
the following table. The least and greatest values and the worst against the\
limit are given with the sample number in parentheses." "" \
        "| row | figure | limit | unit | yield | mean | sigma | least | greatest | worst |" \
        "|---|---|---|---|---|---|---|---|---|---|" {*}$rows_table
    if {[llength $outside_table] > 0} {
        lappend lines "" "The samples outside the limits of each row are listed in the following table." "" \
            "| row | samples outside |" "|---|---|" {*}$outside_table
    } else {
        lappend lines "" "Every sample of every row run lies inside its limits."
    }

    if {[llength $extras_table] > 0} {
        lappend lines "" "## 3 Figures without a sampled row" "" \
            "The following figures have no row with samples, so they are read from the log\
of every sample run. Where a row judges the figure at the corners, its limit\
is applied to each sample as well." "" \
            "| figure | description | unit | mean | sigma | least | greatest | corner row | limit | inside |" \
            "|---|---|---|---|---|---|---|---|---|---|" {*}$extras_table
    }

    lappend lines "" "## [expr {[llength $extras_table] > 0 ? 4 : 3}] Method" "" [join $notes "\n\n"] ""
    return [join $lines \n]
}

proc main {arguments} {
    set options [options $arguments]
    set run [dict get $options run]
    set count [dict get $options samples]
    set benches [dict get $options benches]

    lassign [spec_rows [read_config [dict get $options config]]] rows plain
    set values_path [file join $run spec values.csv]
    lassign [read_values $values_path $rows $options] samples netlists

    # Sampled rows
    set rows_table {}
    set outside_table {}
    set not_run {}
    set covered {}
    foreach row [dict keys $rows] {
        set spec [dict get $rows $row]
        if {[dict get $spec bench] ni $benches} {
            lappend not_run "$row ([dict get $spec figure])"
            continue
        }
        lappend covered [dict get $spec figure]
        set values [dict get $samples $row]
        set stats [statistics $values]
        set verdict [judge $values $spec]
        lappend rows_table "| $row | [dict get $spec figure] | [limit_text $spec] | [unit_of $spec] |\
[yield_text [dict get $verdict inside] $count] | [number [dict get $stats mean]] |\
[number [dict get $stats sigma]] | [at_sample $values [dict get $stats least]] |\
[at_sample $values [dict get $stats greatest]] | [at_sample $values [dict get $verdict worst]] |"
        if {[llength [dict get $verdict outside]] > 0} {
            lappend outside_table "| $row | [samples_text [dict get $verdict outside]] |"
        }
    }

    # Figures from the logs
    set extras_table {}
    set logged {}
    foreach {figure unit about} $::extra_figures {
        lassign [split $figure .] bench name
        if {$bench ni $benches || $figure in $covered} {
            continue
        }
        set values [read_logs $run $bench $name $options]
        set stats [statistics $values]
        set judged {- - -}
        dict for {row spec} $plain {
            if {[dict get $spec figure] eq $figure
                    && ([dict exists $spec min] || [dict exists $spec max])} {
                set verdict [judge $values $spec]
                set label [expr {[dict exists $spec stretch] && [dict get $spec stretch] eq "true" ? "$row (stretch)" : $row}]
                set judged [list $label [limit_text $spec] [yield_text [dict get $verdict inside] $count]]
                set unit [unit_of $spec $unit]
                break
            }
        }
        lappend extras_table "| $figure | $about | [expr {$unit eq "" ? "-" : $unit}] |\
[number [dict get $stats mean]] | [number [dict get $stats sigma]] |\
[at_sample $values [dict get $stats least]] | [at_sample $values [dict get $stats greatest]] |\
[join $judged { | }] |"
        lappend logged "$bench ([file join $run spec $bench [dict get $options corner]_sample_N run.log])"
    }

    # Run facts and method
    set date [clock format [file mtime $values_path] -format %Y-%m-%d]
    set run_facts [list \
        command   "`[dict get $options command]`" \
        date      "$date (values.csv written)" \
        commit    [commit_text] \
        corner    [dict get $options corner] \
        samples   $count \
        benches   [join $benches ", "] \
        netlist   [join $netlists ", "] \
        results   "[file join $run spec values.csv] and each run's log under [file join $run spec]"]

    set notes [list \
        "The yield is the number of samples inside the row's limits, the limits\
included, over the $count samples run. A row with samples is met in sign-off\
only when every sample holds, so any yield under 100 % is a miss at that\
count. Sigma is the sample standard deviation, with n - 1 in the denominator." \
        "The worst sample is the greatest for a row with a max only, the least for a\
row with a min only, and for a row with both the one nearest to or furthest\
past either limit, in the unit of the figure. Ties go to the lower sample number."]
    foreach bench $benches {
        set has_row 0
        dict for {row spec} $rows {
            if {[dict get $spec bench] eq $bench} {
                set has_row 1
            }
        }
        if {!$has_row} {
            lappend notes "No row of the $bench bench carries samples. signoff sim ran it at every\
sample all the same, because the command names it, and its figures are read from\
the logs of those runs."
        }
    }
    if {[llength $logged] > 0} {
        lappend notes "values.csv holds the figures of rows only, so the figures of Section 3\
are read from the log of every sample run: [join $logged {, }]."
    }
    if {[llength $not_run] > 0} {
        lappend notes "The following sampled rows were not run, because the command does not\
name their benches: [join $not_run {, }]."
    }

    dict set options netlists $netlists
    set text [report $options $run_facts $rows_table $extras_table $outside_table $notes]

    # Written through a temporary file, so a failed write leaves no part of a report
    set path [dict get $options report]
    set temporary $path.part
    if {[catch {
        file mkdir [file dirname $path]
        set handle [open $temporary w]
        puts -nonewline $handle $text
        close $handle
        file rename -force $temporary $path
    } message]} {
        file delete -force $temporary
        fail "$path: $message"
    }
}

if {[catch {main $argv} message]} {
    puts stderr [lindex [split $message \n] 0]
    exit 1
}
