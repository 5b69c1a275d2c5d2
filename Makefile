PYTHON ?= python3
VENV := build/venv
RUN := $(VENV)/bin/python

.PHONY: all venv test response layout layout-png signoff core crossings extracted thd-sweep budget ci clean

all: venv layout

venv: $(VENV)/done

$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(RUN) -m pip install -q --upgrade pip
	$(RUN) -m pip install -q -r requirements.txt
	touch $@

test: venv
	$(RUN) -m pytest -q tests

response: venv
	$(RUN) -m tools.response doc/response_tt.png

layout: venv
	$(RUN) layout/core.py build/gds/bpf_core.gds

layout-png: layout
	$(RUN) layout/render.py build/gds/bpf_core.gds doc/core_layout.png

signoff: venv layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/bpf.toml

core: venv layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/core.toml

BENCH ?= thd
CORNER ?= tt
extracted: venv layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/extracted.toml $(BENCH) --corner $(CORNER) -j 2 --samples 0 --out build/extracted-$(BENCH)-$(CORNER)

crossings: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/crossings.toml

thd-sweep: venv
	for corner in ff_cold ss_cold; do \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/thd_sweep.toml thd_sweep --corner $$corner -j 1 --samples 0 --out build/thd-sweep-$$corner || exit 1; \
	  cat build/thd-sweep-$$corner/spec/thd_sweep/$$corner/post.log; \
	done

budget: venv layout
	mkdir -p build/budget
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/budget.toml budget ac --corner tt,ss_cold,ff_hot -j 2 --samples 0 --out build/budget/corners > build/budget/corners.log || { cat build/budget/corners.log; exit 1; }
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/budget.toml budget ac --corner tt -j 2 --samples 20 --out build/budget/samples > build/budget/samples.log || { cat build/budget/samples.log; exit 1; }
	$(RUN) -m piri.budget build/budget/corners build/budget/samples

ci:
	bash .ci/run

clean:
	rm -rf build
