# ==============================================================================
# sizes.tcl    Reading and checking a sizing dict
# ==============================================================================

namespace eval husgen::sizes {
    variable global_keys  {i_bias bias_unit ref_series ref_parallel}
    variable section_keys {
        m1_series m1_parallel m2_series m2_parallel
        mb_series mb_parallel c1_units c2_units
    }
    variable even_keys    {c1_units c2_units}
    variable ladder_keys  {diode_series diode_parallel sink_series sink_parallel}

    # Cells that MB, the mirror reference and the ladder diodes are strung from
    variable bias_units   {pfet_unit mirror_unit}

    # IREF over I_B, as the logger's bias generator delivers it
    variable reference_fraction 0.25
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

# A group of whole unit counts, each of keys given once and no other.
proc husgen::sizes::check_group {path name values keys} {
    if {[catch {dict size $values} size] || 2 * $size != [llength $values]} {
        error "husgen: $path: $name is not a dict of names and values, each given once"
    }
    foreach key [dict keys $values] {
        if {$key ni $keys} {
            error "husgen: $path: $name has an unknown name $key"
        }
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "husgen: $path: $name has no $key"
        }
        check_count $path "$name $key" [dict get $values $key]
    }
}

# Reads a sizing file and returns its dict, refusing a missing or bad value.
proc husgen::sizes::load {path} {
    variable global_keys
    variable section_keys
    variable even_keys
    variable ladder_keys
    variable bias_units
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
    if {[dict get $sizes bias_unit] ni $bias_units} {
        error "husgen: $path: bias_unit is [dict get $sizes bias_unit], not one of [join $bias_units {, }]"
    }
    if {[dict exists $sizes ladder]} {
        check_group $path ladder [dict get $sizes ladder] $ladder_keys
    }

    foreach key [dict keys $sizes] {
        if {$key ni $global_keys && $key ne "ladder" && ![regexp {^section[0-9]+$} $key]} {
            error "husgen: $path: unknown name $key"
        }
    }
    set sections [lsort -dictionary [lsearch -all -inline -regexp [dict keys $sizes] {^section[0-9]+$}]]
    if {![llength $sections]} {
        error "husgen: $path: no section"
    }
    foreach section $sections {
        set values [dict get $sizes $section]
        check_group $path $section $values $section_keys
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

# Returns the ladder of a sizing, which the file must hold.
proc husgen::sizes::ladder {sizes} {
    if {![dict exists $sizes ladder]} {
        error "husgen: [dict get $sizes file]: no ladder"
    }
    return [dict get $sizes ladder]
}

# Current of the mirror reference over that of one MB leg of section index,
# the ratio of their W/L. The sink feed copies the reference, so every ladder
# diode carries this share of I_B too.
proc husgen::sizes::reference_share {sizes index} {
    set values [section $sizes $index]
    set reference [expr {double([dict get $sizes ref_parallel]) / [dict get $sizes ref_series]}]
    set leg [expr {double([dict get $values mb_parallel]) / [dict get $values mb_series]}]
    return [expr {$reference / $leg}]
}
