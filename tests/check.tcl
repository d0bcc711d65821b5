# Pass and fail counting shared by the tests of the project's own measurements

set passed 0
set failed 0

proc check {name ok {detail ""}} {
    global passed failed
    if {$ok} {
        puts "ok   $name"
        incr passed
    } else {
        puts "FAIL $name $detail"
        incr failed
    }
}

# true when the script raises an error
proc fails {script} { expr {[catch {uplevel 1 $script}] == 1} }
