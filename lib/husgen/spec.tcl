# ==============================================================================
# spec.tcl    Reading and checking a shaper specification
# ==============================================================================

namespace eval husgen::spec {
    variable top_fields    {kit vdd fc_hz limits targets}
    variable limit_fields  {idd_na fc_tolerance gain_db noise_uv linear_mv settle_ms}
    variable target_fields {idd_na fc_tolerance gain_db noise_uv band_hz}
    variable vdd_max       1.8

    # Targets compared with their limit, and the side they must keep to
    variable bounds {idd_na most fc_tolerance most noise_uv most gain_db least}
}

# ------------------------------------------------------------------------------
# Fields
# ------------------------------------------------------------------------------

# A value as it goes into a one-line message
proc husgen::spec::shown {value} {
    return [string map {\n " "} [string trim $value]]
}

# The first name given twice in a list of names and values, or "".
proc husgen::spec::repeated {items} {
    set seen {}
    foreach {name value} $items {
        if {$name in $seen} {
            return $name
        }
        lappend seen $name
    }
    return ""
}

# A group holding each of fields exactly once and no other. The top level is
# the group "".
proc husgen::spec::check_group {path group values fields} {
    set prefix [expr {$group eq "" ? "" : "$group "}]
    if {[catch {dict size $values}]} {
        error "husgen: $path: $group is not a dict of names and values"
    }
    if {2 * [dict size $values] != [llength $values]} {
        error "husgen: $path: $prefix[repeated $values] is given twice"
    }
    foreach field [dict keys $values] {
        if {$field ni $fields} {
            error "husgen: $path: $prefix$field is not a field of the specification"
        }
    }
    foreach field $fields {
        if {![dict exists $values $field]} {
            error "husgen: $path: $prefix$field is missing"
        }
    }
}

# A decimal number, returned as a double. Leading zeros are refused because
# expr reads 010 as octal, and hex, Inf and NaN never belong in a specification.
proc husgen::spec::number {path name value} {
    set decimal {^[-+]?(0|[1-9][0-9]*|(0|[1-9][0-9]*)?\.[0-9]+|(0|[1-9][0-9]*)\.)([eE][-+]?[0-9]+)?$}
    if {![regexp $decimal $value] || [catch {expr {double($value)}} number]} {
        error "husgen: $path: $name is '[shown $value]', not a number"
    }
    return $number
}

proc husgen::spec::positive {path name value} {
    if {[number $path $name $value] <= 0} {
        error "husgen: $path: $name is $value, not above zero"
    }
    return $value
}

proc husgen::spec::check_values {path group values} {
    foreach {field value} $values {
        set name [string trim "$group $field"]
        switch -- $field {
            kit     {}
            gain_db {
                if {[number $path $name $value] >= 0} {
                    error "husgen: $path: $name is $value, not under 0 dB"
                }
            }
            fc_tolerance {
                if {[positive $path $name $value] >= 1} {
                    error "husgen: $path: $name is $value, not under 1"
                }
            }
            default {
                positive $path $name $value
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

proc husgen::spec::check_kit {path kit} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $kit]} {
        error "husgen: $path: kit '[shown $kit]' is not a kit name"
    }
    if {[catch {husgen::pdk_root} root]} {
        error "husgen: $path: kit $kit can't be looked for, PDK_ROOT is not set"
    }
    set folder [file join $root $kit libs.tech]
    if {![file isdirectory $folder]} {
        error "husgen: $path: kit $kit is not installed, there is no folder $folder"
    }
}

# ------------------------------------------------------------------------------
# Band and gain
# ------------------------------------------------------------------------------

proc husgen::spec::where {spec} {
    if {[dict exists $spec file]} {
        return [dict get $spec file]
    }
    return specification
}

# Least Q of each of two equal sections for a -3 dB band of at most band_hz.
# The cascade's band is sqrt(sqrt(2) - 1) fc / Q, and a single-branch section
# gives no Q over 0.5.
proc husgen::spec::band_q {spec} {
    set fc [dict get $spec fc_hz]
    set band [dict get $spec targets band_hz]
    set q [expr {sqrt(sqrt(2.0) - 1) * $fc / $band}]
    if {$q > $husgen::equations::q_max} {
        error "husgen: [where $spec]: targets band_hz is $band, which needs a section Q\
            of [format %.6g $q], over $husgen::equations::q_max"
    }
    return $q
}

# Least and most C1/C2 of a section, as {least most}. The gain target sets
# the least through K = C1 / (C1 + C2), and the band the most through the
# larger root of Q = sqrt(r) / (1 + r).
proc husgen::spec::ratio_range {spec} {
    set gain_db [dict get $spec targets gain_db]
    set k [expr {pow(10.0, $gain_db / 40.0)}]
    set least [expr {$k / (1 - $k)}]
    set most [husgen::equations::ratio [band_q $spec]]
    if {$least > $most} {
        error "husgen: [where $spec]: targets gain_db of $gain_db needs a C1/C2 of at least\
            [format %.4g $least], over the [format %.4g $most] that band_hz of\
            [dict get $spec targets band_hz] allows"
    }
    return [list $least $most]
}

# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

# Reads a specification file and returns its dict with the key file added.
proc husgen::spec::load {path} {
    variable top_fields
    variable limit_fields
    variable target_fields
    variable vdd_max
    variable bounds

    # read_dict only says that some name is repeated, so the name is found
    # again from the same text without its comment lines.
    if {[catch {husgen::sizes::read_dict $path} spec]} {
        if {![string match "*a name is given twice" $spec]} {
            error $spec
        }
        set lines [lsearch -all -inline -not -regexp [split [husgen::read_text $path] \n] {^\s*#}]
        error "husgen: $path: [repeated [join $lines \n]] is given twice"
    }

    # Fields
    check_group $path "" $spec $top_fields
    check_group $path limits [dict get $spec limits] $limit_fields
    check_group $path targets [dict get $spec targets] $target_fields

    # Values
    check_values $path "" [dict remove $spec limits targets]
    check_values $path limits [dict get $spec limits]
    check_values $path targets [dict get $spec targets]
    set vdd [dict get $spec vdd]
    if {$vdd > $vdd_max} {
        error "husgen: $path: vdd is $vdd, over $vdd_max V"
    }
    check_kit $path [dict get $spec kit]

    # Targets inside limits
    foreach {field side} $bounds {
        set target [dict get $spec targets $field]
        set limit [dict get $spec limits $field]
        if {$side eq "most" && $target > $limit} {
            error "husgen: $path: targets $field is $target, over the limit of $limit"
        }
        if {$side eq "least" && $target < $limit} {
            error "husgen: $path: targets $field is $target, under the limit of $limit"
        }
    }

    dict set spec file $path
    ratio_range $spec
    return $spec
}
