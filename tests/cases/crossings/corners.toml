# three corners for the tests of bench/qosc/crossings.tcl --from; only the names are read
[[corner]]
name = "past"
process = "ss"
vdd = 1.14
temp = -40

[[corner]]
name = "inside"
process = "ff"
vdd = 1.26
temp = 85

[[corner]]
name = "garbled"
process = "tt"
vdd = 1.2
temp = 27
