# EMEL build, characterisation and sign-off

CONFIGS := signoff/emel.toml signoff/emel_lna.toml signoff/emel_bias.toml signoff/emel_mixer.toml signoff/emel_lobuf.toml
BENCHES := conv nf p1db tempco startup powerdown stab model cascade
DRAWN := emel_lna emel_bias emel_mixer emel_lobuf
TCLSH ?= tclsh
PYTHON_EXE ?= python3
SHELL := bash
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all build layout model characterise check test signoff pending crossings lo noise cascade curves plots long clean

all: build characterise

# Draw the blocks, compile the model and read every sign-off configuration
build: layout model
	for config in $(CONFIGS); do signoff validate $$config || exit 1; done

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/npn13G2_nx%.gds: layout/npn_unit.py
	$(PYTHON_EXE) layout/npn_unit.py $* $@

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/finish_gds.py build/layout/npn13G2_nx1.gds build/layout/npn13G2_nx2.gds
	$(MAGIC) layout/$*.tcl </dev/null
	$(PYTHON_EXE) layout/finish_gds.py $@ $@

model: build/model/emel_fe.osdi

build/model/emel_fe.osdi: model/emel_fe.va
	mkdir -p build/model
	openvaf $< -o $@

# Run every bench at the typical corner
characterise: build
	signoff sim signoff/emel.toml $(BENCHES) --corner tt --samples 0

# Run the whole sign-off, list what is open, then run the measurement tests
check: build signoff pending test

# Run the configurations side by side, each printed whole when it ends
signoff:
	TIMEFORMAT="signoff: every configuration done in %0R s, user %0U s, system %0S s"; \
	time $(MAKE) -j5 --output-sync=target $(CONFIGS:signoff/%.toml=signoff-%)

pending:
	@echo "==== open items in signoff/pending"
	@cat signoff/pending

signoff-%:
	mkdir -p build/logs
	signoff run signoff/$*.toml > build/logs/$*.log 2>&1; status=$$?; \
	echo "==== signoff run signoff/$*.toml"; cat build/logs/$*.log; exit $$status

test:
	$(TCLSH) tests/all.tcl

# Run the receiver's cascade noise estimate at tt
cascade: build
	signoff sim signoff/emel.toml cascade --corner tt

# Runs kept out of CI
noise:
	$(TCLSH) benches/post/noise_breakdown.tcl

curves: build
	$(TCLSH) benches/post/curves.tcl

plots: layout
	$(PYTHON_EXE) layout/plot_layout.py $(foreach cell,$(DRAWN),build/layout/$(cell).gds doc/$(cell).png)

crossings: build
	signoff run crossings/emel_crossings.toml

lo: build
	signoff run crossings/emel_lo.toml

long: build
	signoff run crossings/emel_long.toml --seed 7

clean:
	rm -rf build
