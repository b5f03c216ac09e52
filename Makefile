# RIVEC build

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
export PDK := ihp-sg13g2

CELLS := ota_array ota_tails
GDS := $(patsubst %,build/gds/%.gds,$(CELLS))
LIBRARY := $(wildcard lib/rivec/*.tcl)

.PHONY: all layout signoff ringcheck check clean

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

ringcheck: layout
	$(PYTHON_EXE) check/ring_check.py check/rings.txt $(GDS)

check: layout ringcheck
	tclsh tests/run.tcl

clean:
	rm -rf build spec
