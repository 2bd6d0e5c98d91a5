export PDK := ihp-sg13g2
TECH := $(PDK_ROOT)/$(PDK)/libs.tech
SIZES := spec/ring_mixer.sizes
SPEC := spec/ring_mixer.spec
SIGNOFF := signoff/ring_mixer.toml
PYTHON := $(or $(PYTHON_EXE),python3)

.PHONY: all guess loop search views layout check test signoff pending need-kit

all: guess loop views layout build/pex/ring_mixer.spice
	cp build/lef/ring_mixer.lef lef/ring_mixer.lef

need-kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	@test -d "$(TECH)" || { echo "no kit at $(TECH)"; exit 1; }

loop: need-kit
	tclsh bin/sizer loop $(SIZES)

guess: need-kit
	tclsh bin/sizer guess $(SPEC)

# the bounded search rewrites the ring and law keys of the sizes file and spec/ring_search.table
search: need-kit build/pex/ring_mixer.spice
	tclsh bin/sizer search $(SPEC)

views: guess loop
	tclsh bin/sizer views $(SIZES)

# the layout is built from the committed scripts, so CI compares the committed views
layout: need-kit
	mkdir -p build/pcells build/gds build/lef build/mag
	KLAYOUT_PATH=$(TECH)/klayout klayout -zz -r layout/pcells.py
	magic -dnull -noconsole -rcfile $(TECH)/magic/ihp-sg13g2.magicrc layout/ring_mixer.tcl

# signoff's extraction with the ring nets' wire and via resistance and the generator's fingers merged
build/pex/ring_mixer.spice: need-kit layout $(wildcard pex/*.py)
	signoff extract -D netlist= $(SIGNOFF)
	$(PYTHON) pex/ring_rc.py build/gds/ring_mixer.gds build/pex/ring_rc.json
	$(PYTHON) pex/fingers.py build/extracted/ring_mixer.spice build/pex/fingers.spice
	$(PYTHON) pex/ring_netlist.py build/pex/fingers.spice build/pex/ring_rc.json $@

# views rebuilt from the sizes file, for the rebuilt check
build/views: need-kit $(SIZES) $(SPEC) spec/bias_loop.table spec/ring_search.table spec/ring_networks.table spec/inductor_study.table $(wildcard sizer/*.tcl)
	rm -rf build/views
	tclsh bin/sizer views $(SIZES) build/views
	tclsh bin/sizer guess $(SPEC) build/views/spec/first_guess.sizes

# the search's tests read the wire estimate of the built layout
test: build/pex/ring_mixer.spice
	tclsh tests/all.tcl

signoff: need-kit layout build/views build/pex/ring_mixer.spice
	signoff run $(SIGNOFF)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

check: test signoff pending
