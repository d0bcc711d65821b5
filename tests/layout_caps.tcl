# The capacitance report against a three-capacitor netlist of known answer
set expected [join {
    "channel     fg (fF)     x (fF)"
    "0             12.50       2.50"
    "1             12.00      12.00"
    "spread         0.50       9.50"} \n]
set got [exec tclsh scripts/layout_caps.tcl tests/cases/caps/known.spice]
if {$got ne $expected} {
    puts "layout caps: FAIL\n--- expected\n$expected\n--- got\n$got"
    exit 1
}
puts "layout caps: pass"
