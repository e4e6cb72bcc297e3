# ------------------------------------------------------------------------------
# all.tcl: runs every tests/*.test and totals the results
# ------------------------------------------------------------------------------

package require tcltest 2

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# one interpreter a file, counts read back from its tcltest summary
foreach path [lsort [glob -directory $here *.test]] {
    set child [interp create]
    $child eval [list set argv {}]
    $child eval [list set argv0 $path]
    $child eval {
        package require tcltest 2
        tcltest::configure -verbose {body error}
        proc tcltest::cleanupTestsHook {} {
            variable numTests
            set ::suite_counts [list $numTests(Passed) $numTests(Failed)]
        }
    }
    if {[catch {$child eval [list source $path]} message]} {
        puts "$path: $message"
        incr failed
    } elseif {[$child eval {info exists ::suite_counts}]} {
        lassign [$child eval {set ::suite_counts}] file_passed file_failed
        incr passed $file_passed
        incr failed $file_failed
    } else {
        puts "$path: no tcltest summary"
        incr failed
    }
    interp delete $child
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
