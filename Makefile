PYTHON ?= .venv/bin/python

.PHONY: all gmid test signoff mixer clean

all: gmid

gmid: build/gmid/nfet_01v8_tt.csv

build/gmid/nfet_01v8_tt.csv: okemix/gmid.py okemix/kit.py
	$(PYTHON) -m okemix.gmid --out build/gmid

test:
	$(PYTHON) -m pytest -q tests

mixer: gmid
	signoff sim signoff/okemix.toml conv --corner tt

signoff: gmid
	signoff run signoff/okemix.toml

clean:
	rm -rf build
