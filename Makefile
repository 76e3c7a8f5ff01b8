# dorbias: benches at one corner, the whole sign-off, and the tests

CONFIG := signoff/dorbias.toml
CORNER ?= tt
BENCHES := function tempco line trim compliance mismatch startup supply stability ripple psrr model tap tap_settle pd \
    production_trim

PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all test signoff layout lef osdi crossings sweeps plots $(BENCHES) typical clean

all: test signoff

# measurement code
test:
	python3 -m pytest -q tests

# the whole circuit at typical, printing the output currents
typical: layout osdi
	signoff sim $(CONFIG) function --corner tt

# one bench at one corner, e.g. make tempco CORNER=ff_hot
$(BENCHES): layout osdi
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the drawn leaves and the whole macro, build/layout/*.gds
# The kit's PCell library writes and deletes a file of a fixed name in the temporary folder each time KLayout
# starts, so layouts drawn at once in two copies of the project (the planted faults) break each other. Each
# copy keeps its own temporary folder.
LAYOUT_TMP := $(CURDIR)/build/klayout-tmp
layout:
	mkdir -p $(LAYOUT_TMP)
	TMPDIR=$(LAYOUT_TMP) klayout -zz -r layout/dorbias_core.py
	TMPDIR=$(LAYOUT_TMP) klayout -zz -r layout/startup.py
	TMPDIR=$(LAYOUT_TMP) klayout -zz -r layout/out_mirror.py
	TMPDIR=$(LAYOUT_TMP) klayout -zz -r layout/pd_driver.py
	TMPDIR=$(LAYOUT_TMP) klayout -zz -r layout/dorbias.py

# the macro's LEF abstract, build/lef/dorbias.lef, written by Magic from the macro's GDS
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
lef: layout
	rm -f build/lef/dorbias.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/lef.log 2>&1 </dev/null
	@test -s build/lef/dorbias.lef || { tail -n 20 build/lef.log; echo "make lef: Magic wrote no LEF" >&2; exit 1; }
	@grep -q "USE POWER" build/lef/dorbias.lef && grep -q "USE GROUND" build/lef/dorbias.lef

# the Verilog-A model, compiled for ngspice
osdi: build/model/dorbias.osdi

build/model/dorbias.osdi: model/dorbias.va
	mkdir -p build/model
	openvaf model/dorbias.va -o $@

# every configuration whole, as CI runs them
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: layout lef osdi
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; cat signoff/pending; exit $$status

# the range crossings, once and outside CI; the run covers the five locked corners too, so that rows
# of typical alone are judged only there
CROSSINGS := crossings/dorbias_crossings.toml
CROSSING_BENCHES := function tempco line compliance startup trim stability psrr tap
crossings: layout osdi
	mkdir -p build
	signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --samples 0 -j 2 > build/crossings.log 2>&1; \
	status=$$?; cat build/crossings.log; exit $$status

# the model's 1 C sweeps over supply and all 32 codes at each corner, once and outside CI, into doc/sweeps.md
MODEL_CARDS := build/signoff/dorbias.sim.model/spec/model
sweeps: layout osdi
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2
	python3 model/sweeps.py $(MODEL_CARDS)

# datasheet plots in doc/ from a whole run, e.g. make plots RUN=build/signoff/dorbias LABEL="...". No row uses the
# noise bench, so the whole run leaves it out and it is run here on its own.
RUN ?= build/signoff/dorbias
plots: layout osdi
	signoff sim $(CONFIG) noise --corner tt
	python3 doc/plots.py $(RUN) --noise build/signoff/dorbias.sim.noise \
	    --noise-label "signoff sim $(CONFIG) noise --corner tt" $(if $(LABEL),--label "$(LABEL)")

clean:
	rm -rf build
