PYTHON := .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv gmid test signoff check mixer clean

all: gmid

venv: .venv/installed

.venv/installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gmid: build/gmid/nfet_01v8_tt.csv

build/gmid/nfet_01v8_tt.csv: okemix/gmid.py okemix/kit.py .venv/installed
	$(PYTHON) -m okemix.gmid --out build/gmid

test: venv
	$(PYTHON) -m pytest -q tests

mixer: gmid
	signoff sim signoff/okemix.toml conv --corner tt

signoff: gmid
	@echo "signoff/pending:"
	@cat signoff/pending
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
