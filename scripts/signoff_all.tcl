# Runs signoff whole on each configuration and prints the pending list; fails if any run fails or none ran.
set passed 0
set failed 0
foreach config $argv {
    puts "== signoff run $config"
    if {[catch {exec signoff run $config >@ stdout 2>@ stderr} message]} {
        puts stderr "signoff run $config: $message"
        incr failed
    } else {
        incr passed
    }
}
if {[file exists signoff/pending]} {
    puts "== signoff/pending"
    set handle [open signoff/pending]
    puts [read $handle]
    close $handle
}
puts "signoff: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
