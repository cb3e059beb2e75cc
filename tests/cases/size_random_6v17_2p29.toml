include = "tests/cases/size_random_6v17_2p29.limits.toml"

[library]
cells = ["stack_switch"]
schematic = "build/random/size_random_6v17_2p29/netlist/stack_switch.spice"

[[cell]]
name = "stack_switch"
ports = "hv out vdd vss fire"
layout = ""

[[bench]]
name = "hold"
deck = "build/random/size_random_6v17_2p29/bench/hold.sp"
cell = "stack_switch"

[[bench]]
name = "fire"
deck = "build/random/size_random_6v17_2p29/bench/fire.sp"
cell = "stack_switch"
