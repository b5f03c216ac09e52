# RIVEC build

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
export PDK := ihp-sg13g2

CELLS := ota_array
GDS := $(patsubst %,build/gds/%.gds,$(CELLS))
LIBRARY := $(wildcard lib/rivec/*.tcl)

.PHONY: all layout signoff check clean

all: layout signoff

layout: $(GDS)

# draw each cell in its own run folder, so no stale .mag is read
build/gds/%.gds: layout/%.tcl $(LIBRARY)
	mkdir -p build/magic/$* build/gds
	cd build/magic/$* && $(MAGIC) ../../../$< ../../../$@ > magic.log 2>&1 || { cat magic.log; exit 1; }
	grep '^rivec:' build/magic/$*/magic.log

signoff: layout
	signoff run signoff/modulator.toml
	signoff run signoff/primitives.toml

check: layout
	tclsh tests/run.tcl

clean:
	rm -rf build spec
