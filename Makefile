PYTHON ?= .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all gmid test signoff check mixer clean

all: gmid

gmid: build/gmid/nfet_01v8_tt.csv

build/gmid/nfet_01v8_tt.csv: okemix/gmid.py okemix/kit.py
	$(PYTHON) -m okemix.gmid --out build/gmid

test:
	$(PYTHON) -m pytest -q tests

mixer: gmid
	signoff sim signoff/okemix.toml conv --corner tt

signoff: gmid
	@cat signoff/pending
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
