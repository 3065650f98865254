# ==============================================================================
# sizes.tcl    Reading and checking a sizing dict
# ==============================================================================

namespace eval husgen::sizes {
    variable global_keys  {i_bias ref_series ref_parallel}
    variable section_keys {
        m1_series m1_parallel m2_series m2_parallel
        mb_series mb_parallel c1_units c2_units
    }
    variable even_keys    {c1_units c2_units}
}

# Reads a Tcl dict file whose comment lines start with #.
proc husgen::sizes::read_dict {path} {
    set text [husgen::read_text $path]
    set body [join [lsearch -all -inline -not -regexp [split $text \n] {^\s*#}] \n]
    if {[catch {dict size $body} size] || 2 * $size != [llength $body]} {
        if {[catch {dict size $body}]} {
            error "husgen: $path: not a dict of names and values"
        }
        error "husgen: $path: a name is given twice"
    }
    return $body
}

proc husgen::sizes::check_count {path key value} {
    if {![string is integer -strict $value] || $value < 1} {
        error "husgen: $path: $key is $value, not a whole number of units"
    }
}

# Reads a sizing file and returns its dict, refusing a missing or bad value.
proc husgen::sizes::load {path} {
    variable global_keys
    variable section_keys
    variable even_keys
    set sizes [read_dict $path]
    foreach key $global_keys {
        if {![dict exists $sizes $key]} {
            error "husgen: $path: no $key"
        }
    }
    set current [dict get $sizes i_bias]
    if {![string is double -strict $current] || $current <= 0 || $current > 1e-6} {
        error "husgen: $path: i_bias is $current, not a current from 0 to 1 uA"
    }
    check_count $path ref_series [dict get $sizes ref_series]
    check_count $path ref_parallel [dict get $sizes ref_parallel]

    foreach key [dict keys $sizes] {
        if {$key ni $global_keys && ![regexp {^section[0-9]+$} $key]} {
            error "husgen: $path: unknown name $key"
        }
    }
    set sections [lsort -dictionary [lsearch -all -inline -regexp [dict keys $sizes] {^section[0-9]+$}]]
    if {![llength $sections]} {
        error "husgen: $path: no section"
    }
    foreach section $sections {
        set values [dict get $sizes $section]
        if {[catch {dict size $values} size] || 2 * $size != [llength $values]} {
            error "husgen: $path: $section is not a dict of names and values, each given once"
        }
        foreach key [dict keys $values] {
            if {$key ni $section_keys} {
                error "husgen: $path: $section has an unknown name $key"
            }
        }
        foreach key $section_keys {
            if {![dict exists $values $key]} {
                error "husgen: $path: $section has no $key"
            }
            check_count $path "$section $key" [dict get $values $key]
        }
        foreach key $even_keys {
            if {[dict get $values $key] % 2} {
                error "husgen: $path: $section $key is [dict get $values $key], not an even count for two halves"
            }
        }
    }
    dict set sizes sections [lmap section $sections {string range $section 7 end}]
    dict set sizes file $path
    return $sizes
}

# Returns the values of one section, numbered from 1.
proc husgen::sizes::section {sizes index} {
    if {![dict exists $sizes section$index]} {
        error "husgen: [dict get $sizes file]: no section$index"
    }
    return [dict get $sizes section$index]
}
