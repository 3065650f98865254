# ==============================================================================
# main.tcl    husgen command line
# ==============================================================================

namespace eval husgen {
    variable usage {usage: husgen COMMAND ...
  cells FOLDER              draw the leaf cells into FOLDER
  gds MAG GDS ?FOLDER...?   write the GDS of a Magic cell, subcells in FOLDERs
  guard GDS...              check that every pfet sits in a contacted n-tap ring
  netlist SIZES FOLDER ?N...?   write the SPICE of sections N (default all)
                                and of the ladder where SIZES has one
  layout SIZES FOLDER ?N...?    tile sections N in Magic, .mag and GDS
  benches SIZES FOLDER ?N...?   write the ngspice decks of sections N
  model FOLDER ?-kit K? ?-jobs N? ?-corners C? ?-lengths L? ?-ratios R? ?-series S? ?-mirror M?
                            sweep pfet_01v8_lvt, strings of the unit pfet (S units)
                            and of the mirror unit (M units), fit n and I_D0
  model window ?-model FILE? ?-vdd V? I_B M1 M2 MB
                            V_SG and margins of a section stack, sizes as W/L
                            of 1/1 unit strings (for example 2/16)
  help                      this text}
    variable unbuilt {size views}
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
                if {$command eq "netlist" && [dict exists $sizes ladder]} {
                    puts "husgen: wrote [netlist::write_ladder $sizes $folder]"
                }
            }
            model {
                model_command $rest made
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
        puts [model::window_text [model::window $model {*}$rest [dict get $settings -vdd]]]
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
