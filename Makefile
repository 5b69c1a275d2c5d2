PYTHON ?= python3
VENV := build/venv
RUN := $(VENV)/bin/python

.PHONY: all venv test response layout layout-png model model-records signoff core crossings span extracted thd-sweep datasheet budget ci clean logic

all: venv layout model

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

model: build/model/bpf.osdi

build/model/bpf.osdi: model/bpf.va
	mkdir -p build/model
	openvaf model/bpf.va -o $@

# the model fitted at each corner, then its f0 grid and dynamic range, into build/model-records.txt
model-records: venv layout model
	for corner in tt ss_cold ff_hot; do \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim signoff/bpf.toml model --corner $$corner -j 1 --samples 0 --out build/model-$$corner || exit 1; \
	done
	$(RUN) -m benches.model_records build/model-records.txt $(foreach corner,tt ss_cold ff_hot,build/model-$(corner)/spec/model/$(corner))

layout-png: layout
	$(RUN) layout/render.py build/gds/bpf_core.gds doc/core_layout.png

signoff: venv layout model
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/bpf.toml

core: venv layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/core.toml

span: venv layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/span.toml

BENCH ?= thd
CORNER ?= tt
extracted: venv layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/extracted.toml $(BENCH) --corner $(CORNER) -j 2 --samples 0 --out build/extracted-$(BENCH)-$(CORNER)

# the lock logic's self-checking bench in Icarus
logic:
	benches/logic.sh

crossings: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/crossings.toml

thd-sweep: venv
	for corner in ff_cold ss_cold; do \
	  PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/thd_sweep.toml thd_sweep --corner $$corner -j 1 --samples 0 --out build/thd-sweep-$$corner || exit 1; \
	  cat build/thd-sweep-$$corner/spec/thd_sweep/$$corner/post.log; \
	done

# The datasheet reads the sign-off runs under SIGNOFF and adds its own runs on the extraction,
# one bench at one corner each (make -j 2 datasheet runs two at a time).
SIGNOFF ?= build/signoff
DATASHEET_CORNERS := tt ss_cold ff_hot
DATASHEET_RUNS := $(foreach corner,$(DATASHEET_CORNERS),bw_sweep-$(corner) thd_sweep-$(corner) settle-$(corner) vcmgen-$(corner)) supply-ss_cold supply-ff_hot
DATASHEET_SOURCES := $(wildcard cells/*.spice benches/*.sp benches/*.py benches/datasheet.toml layout/*.py)

build/datasheet/%.done: $(DATASHEET_SOURCES) | venv layout
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/datasheet.toml $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) -j 1 --samples 0 --out build/datasheet/$*
	touch $@

datasheet: venv $(DATASHEET_RUNS:%=build/datasheet/%.done)
	$(RUN) -m tools.datasheet $(SIGNOFF)/bpf --sweeps build/datasheet --crossings $(SIGNOFF)/crossings --out doc | tee build/datasheet/datasheet.txt

budget: venv layout
	mkdir -p build/budget
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/budget.toml budget ac --corner tt,ss_cold,ff_hot -j 2 --samples 0 --out build/budget/corners > build/budget/corners.log || { cat build/budget/corners.log; exit 1; }
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff sim benches/budget.toml budget ac --corner tt -j 2 --samples 20 --out build/budget/samples > build/budget/samples.log || { cat build/budget/samples.log; exit 1; }
	$(RUN) -m piri.budget build/budget/corners build/budget/samples

# lockctl routed by the stock flow into FLOW_WORK, then its netlist through the reset test
FLOW_WORK ?= build/flow
.PHONY: flow reset
flow:
	bash flow/run.sh $(FLOW_WORK)

reset: flow
	bash benches/reset.sh $(FLOW_WORK)/results/sky130hd/lockctl/base/6_final.v

ci:
	bash .ci/run

clean:
	rm -rf build
