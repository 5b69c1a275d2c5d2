PYTHON ?= python3
VENV := build/venv
RUN := $(VENV)/bin/python

.PHONY: all venv test response layout layout-png signoff crossings ci clean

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

signoff: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/bpf.toml

crossings: venv
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/crossings.toml

ci:
	bash .ci/run

clean:
	rm -rf build
