# ------------------------------------------------------------------------------
# sine_pair.tcl: writes sine_pair.txt, two delayed sinusoids
# ------------------------------------------------------------------------------
# 2.44 GHz, 0.35 V amplitude, vb 20 ps behind va, 2 ps steps, wrdata layout

set frequency 2.44e9
set amplitude 0.35
set lag       20e-12
set pi        [expr {acos(-1.0)}]

set handle [open [file join [file dirname [info script]] sine_pair.txt] w]
puts $handle "time va vb"
for {set i 0} {$i <= 1000} {incr i} {
    set t [expr {$i * 2e-12}]
    puts $handle [format "%.6e %.6e %.6e" $t \
        [expr {$amplitude * sin(2 * $pi * $frequency * $t)}] \
        [expr {$amplitude * sin(2 * $pi * $frequency * ($t - $lag))}]]
}
close $handle
