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
  help                      this text}
    variable unbuilt {model size views}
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
