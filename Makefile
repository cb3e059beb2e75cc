SPEC := spec/stack_switch.spec
BLOCK := stack_switch
BELSTACK := tclsh bin/belstack
TOOL := $(wildcard belstack/*.tcl) bin/belstack
TABLES := $(wildcard data/gmid/*.tsv)

.PHONY: all spec size netlist benches layout wells wiring tables update-tables update-views update-wiring study test clean

all: spec size netlist benches layout wells wiring

spec: build/spec/$(BLOCK).tcl

build/spec/$(BLOCK).tcl: $(SPEC) signoff/$(BLOCK).limits.toml $(TOOL)
	$(BELSTACK) spec $(SPEC) --out build/spec

size: build/size/$(BLOCK).tcl

# the fall relation takes the wiring capacitance from doc/stack_core_wiring.tsv, which `make wiring` measures
# again on the extraction of the layout of this sizing and holds within 5 percent
build/size/$(BLOCK).tcl: build/spec/$(BLOCK).tcl $(TABLES) doc/stack_core_wiring.tsv
	$(BELSTACK) size $(SPEC) --tables data/gmid --out build/size --report build/doc/sizing_$(BLOCK).rst

netlist: build/netlist/$(BLOCK).spice

build/netlist/$(BLOCK).spice: build/size/$(BLOCK).tcl
	$(BELSTACK) netlist build/size/$(BLOCK).tcl --out build/netlist

benches: build/bench/hold.sp

build/bench/hold.sp: build/size/$(BLOCK).tcl
	$(BELSTACK) benches build/size/$(BLOCK).tcl --out build/bench

layout: build/layout/stack_core.gds

# one run writes both cells: stack_core.gds, and $(BLOCK).gds with stack_core placed in it
build/layout/stack_core.gds: build/size/$(BLOCK).tcl
	$(BELSTACK) layout build/size/$(BLOCK).tcl --out build/layout

# Magic's p-wells against the drawn ones, which the sizing, the balance capacitors and the benches' junctions take;
# the layout faults' builds run the writer alone, so that their GDS reaches signoff's drc and lvs
wells: build/layout/stack_core.gds
	$(BELSTACK) wells build/size/$(BLOCK).tcl --layout build/layout

wiring: build/layout/stack_core_wiring.tsv

build/layout/stack_core_wiring.tsv: build/layout/stack_core.gds signoff/$(BLOCK).toml
	signoff extract -D parasitics=c --to build/extracted_c --out build/extracted_c/logs signoff/$(BLOCK).toml stack_core
	$(BELSTACK) wiring build/size/$(BLOCK).tcl build/extracted_c/stack_core.spice --out $@.new --against doc/stack_core_wiring.tsv
	mv $@.new $@

# the tables are rebuilt only on request; nothing else depends on them
tables:
	$(BELSTACK) tables $(SPEC) --out build/gmid

update-tables:
	test -d build/gmid || { echo "run make tables first" >&2; exit 1; }
	cp build/gmid/*.tsv data/gmid/

# committed views take the built ones; the netlist first, since signoff's extraction for the wiring
# compares the layout with the committed schematic
update-views: spec size netlist benches layout
	mkdir -p netlist bench doc
	cp build/netlist/$(BLOCK).spice netlist/
	cp build/bench/hold.sp build/bench/fire.sp bench/
	cp build/doc/sizing_$(BLOCK).rst doc/
	cp build/layout/stack_core_wells.tsv build/layout/stack_core_paths.tsv doc/

# the wiring that the sizing reads takes the built one only on request: the width moves by a finger with it,
# so it is a loop, and make wiring holds the built one within 5 percent of the committed one
update-wiring: build/layout/stack_core.gds
	signoff extract -D parasitics=c --to build/extracted_c --out build/extracted_c/logs signoff/$(BLOCK).toml stack_core
	$(BELSTACK) wiring build/size/$(BLOCK).tcl build/extracted_c/stack_core.spice --out doc/stack_core_wiring.tsv

# the Rc sweep, the ss_cold Monte Carlo, the turn-on capacitor sweep, the attempts at the fire-edge stress, the
# extracted core with resistance and with capacitance only, its power-up on both, the crossings of the ranges,
# the extracted block with and without the p-well junctions, its power-up and its crossings, and the table of
# specs sized over hv and load, recorded in tests/cases; nothing depends on them
study: build/size/$(BLOCK).tcl build/layout/stack_core.gds
	$(BELSTACK) study rc $(SPEC) build/size/$(BLOCK).tcl --out tests/cases/rc_sweep.tsv
	$(BELSTACK) study montecarlo $(SPEC) build/size/$(BLOCK).tcl --corner ss_cold --samples 40
	$(BELSTACK) study caps $(SPEC) build/size/$(BLOCK).tcl --out tests/cases/divider_cap_sweep.tsv
	$(BELSTACK) study fire $(SPEC) build/size/$(BLOCK).tcl --out tests/cases/stress_fire_attempts.tsv
	signoff extract signoff/$(BLOCK).toml stack_core
	$(BELSTACK) study extracted $(SPEC) build/size/$(BLOCK).tcl --core build/extracted/stack_core.spice --samples 40 --out tests/cases/extracted_core.tsv
	signoff extract -D parasitics=c --to build/extracted_c --out build/extracted_c/logs signoff/$(BLOCK).toml stack_core
	$(BELSTACK) study extracted $(SPEC) build/size/$(BLOCK).tcl --core build/extracted_c/stack_core.spice --samples 40 --out tests/cases/extracted_core_c.tsv
	$(BELSTACK) study powerup $(SPEC) build/size/$(BLOCK).tcl --core build/extracted_c/stack_core.spice --out tests/cases/powerup.tsv
	$(BELSTACK) study powerup $(SPEC) build/size/$(BLOCK).tcl --core build/extracted/stack_core.spice --out tests/cases/powerup_rc.tsv --runs build/study/rc
	$(BELSTACK) study crossings $(SPEC) build/size/$(BLOCK).tcl --out tests/cases/crossings.tsv
	signoff extract signoff/$(BLOCK).toml $(BLOCK)
	$(BELSTACK) study junctions $(SPEC) build/size/$(BLOCK).tcl --block build/extracted/$(BLOCK).spice --out tests/cases/junctions_block.tsv
	$(BELSTACK) study powerup $(SPEC) build/size/$(BLOCK).tcl --block build/extracted/$(BLOCK).spice --out tests/cases/powerup_block.tsv --runs build/study/block
	$(BELSTACK) study crossings $(SPEC) build/size/$(BLOCK).tcl --block build/extracted/$(BLOCK).spice --out tests/cases/crossings_block.tsv --runs build/study/block
	tclsh tests/cases/spec_table.tcl

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
