# dorbias: benches at one corner, the whole sign-off, and the tests

CONFIG := signoff/dorbias.toml
CORNER ?= tt
BENCHES := function tempco line trim compliance mismatch startup supply stability ripple psrr model

PDK_ROOT ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all test signoff layout osdi crossings sweeps plots $(BENCHES) typical clean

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

# the drawn core, start-up and output mirror, build/layout/dorbias_core.gds, startup.gds and out_mirror.gds
layout:
	klayout -zz -r layout/dorbias_core.py
	klayout -zz -r layout/startup.py
	klayout -zz -r layout/out_mirror.py

# the Verilog-A model, compiled for ngspice
osdi: build/model/dorbias.osdi

build/model/dorbias.osdi: model/dorbias.va
	mkdir -p build/model
	openvaf model/dorbias.va -o $@

# every row at every corner, as CI runs it
signoff: layout osdi
	signoff run signoff/dorbias_core.toml
	signoff run signoff/startup.toml
	signoff run signoff/out_mirror.toml
	signoff run $(CONFIG)
	@cat signoff/pending

# the range crossings, once and outside CI; the run covers the five locked corners too, so that rows
# of typical alone are judged only there
CROSSINGS := crossings/dorbias_crossings.toml
CROSSING_BENCHES := function tempco line compliance startup trim stability psrr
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
