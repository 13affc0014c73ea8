# quietsample-pll

CONFIG  := signoff/pll.toml
CORNER  ?= tt
JOBS    ?= 1
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
OSDI    := build/osdi/ring.osdi build/osdi/filter.osdi
DEPS    := $(VENV)/.installed
GDS     := build/gds/detector.gds
LUMPED  := build/lumped/detector.spice
FINGERS := build/lumped/detector_fingers.spice

.PHONY: all build lumped test loop tuning output divider pfdcp cp_settle bias detector pulsegen logic model counter vwin filter cold_start \
	behavioural flow preset_offsets layout_plot signoff clean

all: build

# pinned interpreter for tests and command benches
$(DEPS): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

build: $(DEPS) $(OSDI) $(GDS) $(FINGERS)

# detector layout from its drawing script
$(GDS): layout/detector.py cells/detector.spice $(DEPS)
	$(PYTHON) layout/detector.py

# Magic's netlist of the drawn detector
EXTRACTED := build/extracted/detector.spice
$(EXTRACTED): $(GDS) cells/detector.spice
	signoff extract signoff/detector.toml detector -D extracted=

# detector's extracted netlist with its parallel fingers joined, which sign-off simulates
$(FINGERS): layout/merge_extracted.py $(EXTRACTED) $(DEPS)
	$(PYTHON) layout/merge_extracted.py --fingers

# schematic devices with the extracted capacitors, for comparison only
lumped: $(LUMPED)

$(LUMPED): layout/merge_extracted.py $(EXTRACTED) $(DEPS)
	$(PYTHON) layout/merge_extracted.py

# layout plot for the documentation, from the GDS
layout_plot: build
	$(PYTHON) scripts/plot_layout.py

build/osdi/%.osdi: model/%.va
	mkdir -p build/osdi
	openvaf $< -o $@

test: build
	$(PYTHON) -m pytest -q tests

# one bench at one corner, e.g. make loop CORNER=ss_hot
# Command benches read JOBS for the ngspice runs they start at once.
export JOBS
# ngspice runs one thread each; JOBS sets how many run at once.
export OMP_NUM_THREADS := 1
# The bench's progress lines are followed from its command.log while it runs.
define follow
	signoff sim signoff/$(1).toml $@ --corner $(CORNER) -j $(JOBS) & sim=$$!; \
	tail -q -F --pid=$$sim build/signoff/$(1).sim.$@/spec/$@/$(CORNER)/command.log 2>/dev/null | grep --line-buffered -v -E '^[A-Za-z0-9_]+ = '; \
	wait $$sim
endef

COMMAND_BENCHES := loop tuning divider logic model counter
DECK_BENCHES    := output pfdcp cp_settle bias pulsegen vwin filter
$(COMMAND_BENCHES): build
	$(call follow,pll)

$(DECK_BENCHES): build
	signoff sim $(CONFIG) $@ --corner $(CORNER) -j $(JOBS)

# detector bench on the extracted layout
detector: build
	$(call follow,detector)

# logic through the OpenROAD flow, work in build/flow
flow: build
	signoff sim $(CONFIG) flow -j 1

# loop bench at tt with vctrl preset 0, +-1 and +-2 mV off its equilibrium, one run folder each
PRESET_OFFSETS := 0 1 -1 2 -2
preset_offsets: build
	for offset in $(PRESET_OFFSETS); do \
		LOOP_PRESET_OFFSET_MV=$$offset signoff sim $(CONFIG) loop --corner tt -j $(JOBS) \
			--out build/preset_offsets/mv$$offset || exit 1; \
	done

behavioural: build
	$(PYTHON) -m quietsample.behavioural

# cold start of the model with the co-simulated logic, first-cut tt figures
cold_start: build
	$(PYTHON) -m quietsample.cold_start --run-dir build/cold_start

signoff: build
	signoff run $(CONFIG)
	signoff run signoff/detector.toml

clean:
	rm -rf build
