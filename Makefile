# EMEL build, characterisation and sign-off

CONFIG := signoff/emel.toml
BENCHES := conv nf p1db tempco startup stab
TCLSH ?= tclsh

.PHONY: all build characterise check test signoff long clean

all: build characterise

# Read the sign-off configuration; nothing is compiled yet
build:
	signoff validate $(CONFIG)

# Run every bench at the typical corner
characterise: build
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0

# Run the whole sign-off, then the measurement tests
check: build signoff test

signoff:
	signoff run $(CONFIG)

test:
	$(TCLSH) tests/all.tcl

# Longer runs kept out of CI
long: build
	signoff sim $(CONFIG) p1db --corner tt --samples 30

clean:
	rm -rf build
