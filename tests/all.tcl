set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
foreach path $files {
    set name [file tail $path]
    catch {exec [info nameofexecutable] $path 2>@1} output
    puts $output
    if {![regexp -line "^$name:\\s+Total\\s+(\\d+)\\s+Passed\\s+(\\d+)\\s+Skipped\\s+(\\d+)\\s+Failed\\s+(\\d+)" $output -> total ok skipped bad]} {
        puts "$name: no summary line, counted as one failure"
        incr failed
        continue
    }

    # a skipped test has not shown anything, so it counts against the run
    incr passed $ok
    incr failed [expr {$bad + $skipped}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
