# RIVEC build

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
export PDK := ihp-sg13g2

CELLS := ota_array ota_tails
PRIMITIVES := mirror_small mirror_medium mirror_large
WIDE := wide_pair_n_short wide_pair_n_long wide_pair_p_short wide_pair_p_long wide_mirror_n wide_mirror_p
GDS := $(patsubst %,build/gds/%.gds,$(CELLS) $(PRIMITIVES) $(WIDE))
LIBRARY := $(wildcard lib/rivec/*.tcl)

.PHONY: all layout signoff ringcheck check study trim crossings clean

all: layout signoff

layout: $(GDS)

# draw each cell in its own run folder, so no stale .mag is read
build/gds/%.gds: layout/%.tcl $(LIBRARY)
	mkdir -p build/magic/$* build/gds
	cd build/magic/$* && $(MAGIC) ../../../$< ../../../$@ > magic.log 2>&1 || { cat magic.log; exit 1; }
	grep '^rivec:' build/magic/$*/magic.log

# the primitive cases of one generator share a script
build/gds/mirror_%.gds: layout/mirror_cases.tcl $(LIBRARY)
	mkdir -p build/magic/mirror_$* build/gds
	cd build/magic/mirror_$* && $(MAGIC) ../../../$< ../../../$@ > magic.log 2>&1 || { cat magic.log; exit 1; }
	grep '^rivec:' build/magic/mirror_$*/magic.log

# wide-finger cases, checked by Magic DRC only
build/gds/wide_%.gds: layout/wide_cases.tcl $(LIBRARY)
	mkdir -p build/magic/wide_$* build/gds
	cd build/magic/wide_$* && $(MAGIC) ../../../$< ../../../$@ > magic.log 2>&1 || { cat magic.log; exit 1; }
	grep '^rivec:' build/magic/wide_$*/magic.log

signoff: layout
	signoff run signoff/modulator.toml
	signoff run signoff/primitives.toml

ringcheck: layout
	$(PYTHON_EXE) check/ring_check.py check/rings.txt $(GDS)

check: layout ringcheck
	tclsh tests/run.tcl

# plain-ngspice studies behind design-review findings, and the modulator's split by
# instance, at three corners
study:
	mkdir -p build/study
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit bench/study/*.sp build/study/
	tclsh bench/study/split.tcl build/study/modulator_split.sp
	cd build/study && for corner in "tt 27 typ" "ss -40 wcs" "ff 125 bcs"; do \
	    set -- $$corner; \
	    printf '.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_%s\n.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_%s\n.lib $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_%s\n.temp %s\n' $$1 $$3 $$3 $$2 > corner.lib; \
	    for deck in *.sp; do \
	        echo "$$deck at mos_$$1, $$2 C"; \
	        ngspice -b $$deck 2>&1 | grep -E '^[a-z_0-9]+ += ' || exit 1; \
	    done; \
	done

# trim search of the block at the seven corners, written to trim/codes.csv
trim:
	tclsh trim/search.tcl

# the block's benches at the crossings of passives against transistors, outside CI
crossings:
	for mode in states trim wakeup powerdown; do \
	    tclsh bench/modulator_crossing.tcl $$mode ss bcs bcs -40 ss_m40 && \
	    tclsh bench/modulator_crossing.tcl $$mode ss bcs bcs 125 ss_125 && \
	    tclsh bench/modulator_crossing.tcl $$mode ff wcs wcs -40 ff_m40 && \
	    tclsh bench/modulator_crossing.tcl $$mode ff wcs wcs 125 ff_125 || exit 1; \
	done

clean:
	rm -rf build spec
