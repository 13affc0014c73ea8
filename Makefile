# quietsample-pll

CONFIG  := signoff/pll.toml
CORNER  ?= tt
PYTHON  ?= python3
OSDI    := build/osdi/ring.osdi build/osdi/filter.osdi
DEPS    := build/.python-packages

.PHONY: all build test loop tuning output divider pfdcp cp_settle bias detector pulsegen \
	behavioural plots signoff clean

all: build

$(DEPS):
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy pytest matplotlib
	touch $@

build: $(DEPS) $(OSDI)

build/osdi/%.osdi: model/%.va
	mkdir -p build/osdi
	openvaf $< -o $@

test: build
	$(PYTHON) -m pytest -q tests

# one bench at one corner, e.g. make loop CORNER=ss_hot
loop tuning output divider pfdcp cp_settle bias detector pulsegen: build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

behavioural: build
	$(PYTHON) -m quietsample.behavioural

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
