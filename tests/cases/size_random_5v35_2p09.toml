include = "tests/cases/size_random_5v35_2p09.limits.toml"

[library]
cells = ["stack_switch"]
schematic = "build/random/size_random_5v35_2p09/netlist/stack_switch.spice"

[[cell]]
name = "stack_switch"
ports = "hv out vdd vss fire"
layout = ""

[[bench]]
name = "hold"
deck = "build/random/size_random_5v35_2p09/bench/hold.sp"
cell = "stack_switch"

[[bench]]
name = "fire"
deck = "build/random/size_random_5v35_2p09/bench/fire.sp"
cell = "stack_switch"
