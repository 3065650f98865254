# ==============================================================================
# main.tcl    husgen command line
# ==============================================================================

namespace eval husgen {
    variable usage {usage: husgen COMMAND ...
  cells FOLDER              draw the leaf cells into FOLDER
  gds MAG GDS ?FOLDER...?   write the GDS of a Magic cell, subcells in FOLDERs
  guard GDS...              check that every pfet sits in a contacted n-tap ring
  netlist SIZES FOLDER ?N...?   write the SPICE of sections N (default all),
                                of the ladder where SIZES has one, and of the
                                shaper cell when every section is written
  layout SIZES FOLDER ?N...?    tile sections N in Magic, .mag and GDS
  benches SIZES FOLDER ?N...?   write the ngspice decks of sections N, and the
                                shaper's ac, noise, thd, tune and startup
                                benches when every section is written
  model FOLDER ?-kit K? ?-jobs N? ?-corners C? ?-lengths L? ?-ratios R? ?-series S? ?-mirror M?
                            sweep pfet_01v8_lvt, strings of the unit pfet (S units)
                            and of the mirror unit (M units), fit n and I_D0
  model window ?-model FILE? ?-vdd V? I_B M1 M2 MB
                            V_SG and margins of a section stack, sizes as W/L
                            of 1/1 unit strings (for example 2/16)
  size SPEC FOLDER ?-model FILE?
                            choose every size of the shaper of SPEC from the
                            device model, write FOLDER/shaper.tcl and the record
  size check FOLDER ?-jobs N?
                            run the sizing's second simulation at the five corners
                            and compare it with the prediction
  help                      this text}
    variable unbuilt {views}
}

proc husgen::main {arguments} {
    variable usage
    variable unbuilt
    variable root
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    set made ""
    if {[catch {
        switch -- $command {
            cells {
                check_count cells $rest 1 1
                set made [new_folder [lindex $rest 0]]
                foreach mag [cells::draw [lindex $rest 0]] {
                    puts "husgen: wrote $mag"
                }
            }
            gds {
                check_count gds $rest 2
                puts "husgen: wrote [cells::gds [lindex $rest 0] [lindex $rest 1] [lrange $rest 2 end]]"
            }
            guard {
                check_count guard $rest 1
                foreach gds $rest {
                    puts [cells::guard $gds]
                }
            }
            netlist - layout - benches {
                check_count $command $rest 2
                lassign $rest path folder
                set sizes [sizes::load $path]
                set indices [lrange $rest 2 end]
                if {![llength $indices]} {
                    set indices [dict get $sizes sections]
                }
                foreach index $indices {
                    sizes::section $sizes $index
                    if {$command eq "layout"} {
                        layout::script $sizes $index [file join $root cells]
                    }
                }
                set made [new_folder $folder]
                foreach index $indices {
                    foreach written [${command}::write $sizes $index $folder] {
                        puts "husgen: wrote $written"
                    }
                }
                set whole [expr {[lsort $indices] eq [lsort [dict get $sizes sections]]}]
                if {$command eq "netlist" && [dict exists $sizes ladder]} {
                    puts "husgen: wrote [netlist::write_ladder $sizes $folder]"
                    if {$whole} {
                        puts "husgen: wrote [netlist::write_shaper $sizes $folder]"
                    }
                }
                if {$command eq "benches" && [dict exists $sizes ladder] && $whole} {
                    foreach bench {ac noise thd tune startup} {
                        puts "husgen: wrote [benches::write_bench $bench $sizes $folder]"
                    }
                }
            }
            model {
                model_command $rest made
            }
            size {
                size_command $rest made
            }
            help - "" {
                puts $usage
            }
            default {
                if {$command in $unbuilt} {
                    error "husgen: the $command step is not built yet"
                }
                error "husgen: unknown command '$command' (husgen help lists every command)"
            }
        }
    } message]} {
        # A folder this run made and left empty would read as a step done.
        drop_folder $made
        puts stderr $message
        return 1
    }
    return 0
}

# Refuses a wrong count of arguments to command with one line of its usage.
proc husgen::check_count {command arguments least {most ""}} {
    variable usage
    set count [llength $arguments]
    if {$count >= $least && ($most eq "" || $count <= $most)} {
        return
    }
    regexp -line "^  $command (.*?)(?:\\s\\s|\$)" $usage -> synopsis
    error "husgen: $command needs [string trim $synopsis] (husgen help lists every command)"
}

# Splits arguments into options (each -name value) and the rest.
proc husgen::options {arguments known} {
    set options [dict create]
    set rest {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        if {[string match -* $argument] && ![string is double -strict $argument]} {
            if {$argument ni $known} {
                error "husgen: unknown option $argument"
            }
            if {$index + 1 >= [llength $arguments]} {
                error "husgen: option $argument has no value"
            }
            dict set options $argument [lindex $arguments [incr index]]
        } else {
            lappend rest $argument
        }
    }
    return [list $options $rest]
}

proc husgen::model_command {arguments made_name} {
    upvar 1 $made_name made
    if {[lindex $arguments 0] eq "window"} {
        lassign [options [lrange $arguments 1 end] {-model -vdd}] options rest
        check_count "model window" $rest 4 4
        set settings [dict merge {-model build/model/model.tcl -vdd 0.6} $options]
        set model [model::load [dict get $settings -model]]
        puts [sizing::window_text [sizing::window $model {*}$rest [dict get $settings -vdd]]]
        return
    }
    lassign [options $arguments {-kit -jobs -corners -lengths -ratios -series -mirror}] options rest
    check_count model $rest 1 1
    if {[dict exists $options -kit]} {
        set kit [dict get $options -kit]
        if {![file isdirectory [file join [pdk_root] $kit libs.tech]]} {
            error "husgen: kit $kit is not installed under [pdk_root]"
        }
    }
    set made [new_folder [lindex $rest 0]]
    foreach written [model::build [lindex $rest 0] $options] {
        puts "husgen: wrote $written"
    }
}

proc husgen::size_command {arguments made_name} {
    upvar 1 $made_name made
    if {[lindex $arguments 0] eq "check"} {
        lassign [options [lrange $arguments 1 end] {-jobs}] options rest
        check_count "size check" $rest 1 1
        set folder [lindex $rest 0]
        set jobs [dict get [dict merge {-jobs 2} $options] -jobs]
        if {![string is integer -strict $jobs] || $jobs < 1} {
            error "husgen: -jobs $jobs is not a count of workers"
        }
        set sizes [sizes::load [file join $folder shaper.tcl]]
        set record [sizing::load_record [file join $folder sizing.tcl]]
        set corners $sizing::five
        set simulated [benches::run_checks $sizes [file join $folder check] $corners \
            [dict get $record spec vdd] $jobs]
        puts "husgen: wrote [sizing::write_check $simulated $folder]"
        foreach line [sizing::compare_text $record $simulated] {
            puts $line
        }
        set missed [sizing::compare $record $simulated]
        if {[llength $missed]} {
            lassign [lindex $missed 0] corner figure want got
            error [format "husgen: the size check misses %s at %s: %.4g simulated against %.4g predicted" \
                $figure $corner $got $want]
        }
        return
    }
    lassign [options $arguments {-model}] options rest
    check_count size $rest 2 2
    lassign $rest path folder
    set spec [spec::load $path]
    set model [model::load [dict get [dict merge {-model build/model/model.tcl} $options] -model]]
    if {[dict get $model kit] ne [dict get $spec kit]} {
        error "husgen: $path: kit [dict get $spec kit] is not the model's kit [dict get $model kit]"
    }
    set record [sizing::size $spec $model]
    set made [new_folder $folder]
    foreach written [sizing::write $record $folder] {
        puts "husgen: wrote $written"
    }
    foreach miss [dict get $record targets] {
        lassign $miss field corner value bound
        puts [format "husgen: target %s missed at %s (%.4g against %g)" $field $corner $value $bound]
    }
}
