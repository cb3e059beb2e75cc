SPEC := spec/stack_switch.spec
BELSTACK := tclsh bin/belstack
TOOL := $(wildcard belstack/*.tcl) bin/belstack

.PHONY: all spec tables update-tables test clean

all: spec

spec: build/spec/stack_switch.tcl

build/spec/stack_switch.tcl: $(SPEC) signoff/stack_switch.limits.toml $(TOOL)
	$(BELSTACK) spec $(SPEC) --out build/spec

# the tables are rebuilt only on request; nothing else depends on them
tables:
	$(BELSTACK) tables $(SPEC) --out build/gmid

update-tables:
	test -d build/gmid || { echo "run make tables first" >&2; exit 1; }
	cp build/gmid/*.tsv data/gmid/

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
