# ==============================================================================
# main.tcl    husgen command line
# ==============================================================================

namespace eval husgen {
    variable usage {usage: husgen COMMAND ...
  cells FOLDER              draw the leaf cells into FOLDER
  gds MAG GDS ?FOLDER...?   write the GDS of a Magic cell, subcells in FOLDERs
  guard GDS...              check that every pfet sits in a contacted n-tap ring
  netlist SIZES FOLDER ?N...?   write the SPICE of sections N (default all)
  layout SIZES FOLDER ?N...?    tile sections N in Magic, .mag and GDS
  benches SIZES FOLDER ?N...?   write the ngspice decks of sections N
  model FOLDER ?-kit K? ?-jobs N? ?-corners C? ?-lengths L? ?-ratios R? ?-series S?
                            sweep pfet_01v8_lvt and fit n and I_D0 per corner
  model window ?-model FILE? ?-vdd V? I_B M1 M2 MB
                            V_SG and margins of a section stack, sizes as W/L
                            of 1/1 unit strings (for example 2/16)
  help                      this text}
    variable unbuilt {size views}
}

proc husgen::main {arguments} {
    variable usage
    variable unbuilt
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    if {[catch {
        switch -- $command {
            cells {
                if {[llength $rest] != 1} {error $usage}
                foreach mag [cells::draw [lindex $rest 0]] {
                    puts "husgen: wrote $mag"
                }
            }
            gds {
                if {[llength $rest] < 2} {error $usage}
                puts "husgen: wrote [cells::gds [lindex $rest 0] [lindex $rest 1] [lrange $rest 2 end]]"
            }
            guard {
                if {[llength $rest] < 1} {error $usage}
                foreach gds $rest {
                    puts [cells::guard $gds]
                }
            }
            netlist - layout - benches {
                if {[llength $rest] < 2} {error $usage}
                lassign $rest path folder
                set sizes [sizes::load $path]
                set indices [lrange $rest 2 end]
                if {![llength $indices]} {
                    set indices [dict get $sizes sections]
                }
                foreach index $indices {
                    sizes::section $sizes $index
                }
                foreach index $indices {
                    foreach written [${command}::write $sizes $index $folder] {
                        puts "husgen: wrote $written"
                    }
                }
            }
            model {
                model_command $rest
            }
            help - "" {
                puts $usage
            }
            default {
                if {$command in $unbuilt} {
                    error "husgen: the $command step is not built yet"
                }
                error "husgen: unknown command '$command'\n$usage"
            }
        }
    } message]} {
        puts stderr $message
        return 1
    }
    return 0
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

proc husgen::model_command {arguments} {
    variable usage
    if {[lindex $arguments 0] eq "window"} {
        lassign [options [lrange $arguments 1 end] {-model -vdd}] options rest
        if {[llength $rest] != 4} {
            error $usage
        }
        set settings [dict merge {-model build/model/model.tcl -vdd 0.6} $options]
        set model [model::load [dict get $settings -model]]
        puts [model::window_text [model::window $model {*}$rest [dict get $settings -vdd]]]
        return
    }
    lassign [options $arguments {-kit -jobs -corners -lengths -ratios -series}] options rest
    if {[llength $rest] != 1} {
        error $usage
    }
    foreach written [model::build [lindex $rest 0] $options] {
        puts "husgen: wrote $written"
    }
}
