include = "tests/cases/size_random_3v07_0p71.limits.toml"

[library]
cells = ["stack_switch"]
schematic = "build/random/size_random_3v07_0p71/netlist/stack_switch.spice"

[[cell]]
name = "stack_switch"
ports = "hv out vdd vss fire"
layout = ""

[[bench]]
name = "hold"
deck = "build/random/size_random_3v07_0p71/bench/hold.sp"
cell = "stack_switch"

[[bench]]
name = "fire"
deck = "build/random/size_random_3v07_0p71/bench/fire.sp"
cell = "stack_switch"
