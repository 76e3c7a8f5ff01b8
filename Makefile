# dorbias: benches at one corner, the whole sign-off, and the tests

CONFIG := signoff/dorbias.toml
CORNER ?= tt
BENCHES := function tempco line trim compliance mismatch startup supply stability ripple

.PHONY: all test signoff $(BENCHES) typical clean

all: test signoff

# measurement code
test:
	python3 -m pytest -q tests

# the whole circuit at typical, printing the output currents
typical:
	signoff sim $(CONFIG) function --corner tt

# one bench at one corner, e.g. make tempco CORNER=ff_hot
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# every row at every corner, as CI runs it
signoff:
	signoff run $(CONFIG)
	@cat signoff/pending

clean:
	rm -rf build
