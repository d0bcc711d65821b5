# Runs signoff whole on each configuration and prints the pending list; fails if any run fails.
set status 0
foreach config $argv {
    puts "== signoff run $config"
    if {[catch {exec signoff run $config >@ stdout 2>@ stderr} message]} {
        puts stderr "signoff run $config: $message"
        set status 1
    }
}
if {[file exists signoff/pending]} {
    puts "== signoff/pending"
    set handle [open signoff/pending]
    puts [read $handle]
    close $handle
}
exit $status
