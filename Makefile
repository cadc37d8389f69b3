PYTHON := .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv gmid gds foundry mim-sweep coil-sweep raw-view images devices test signoff check mixer crossings two-tone switch-noise datasheet clean

all: gmid

venv: .venv/installed

.venv/installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gmid: build/gmid/nfet_01v8_tt.csv

build/gmid/nfet_01v8_tt.csv: okemix/gmid.py okemix/kit.py .venv/installed
	$(PYTHON) -m okemix.gmid --out build/gmid

# DRAWN CELLS
# DRAWN hold MIMs for layout/foundry_mim.py to correct. The buffer has none, so
# it is drawn and extracted on its own line, and Magic's view of it is its
# foundry-true view.
DRAWN := okemix_tcap okemix_bias okemix_quad okemix_tank
MERGED := okemix_bias okemix_quad okemix_tank okemix_buf

gds: venv
	$(PYTHON) layout/okemix_layout.py $(DRAWN)
	$(PYTHON) layout/okemix_layout.py okemix_buf

# FOUNDRY-TRUE NETLISTS
# Magic's extraction of each drawn cell less the met4 over met3 term under
# every MIM, measured on lone units of three sizes. Then the identical parallel
# fingers of each transistor merged into one instance, in build/foundry/merged
# and build/extracted/merged, which the configurations simulate. Never committed.
MIM_UNITS := dev_mim_20 dev_mim_30 dev_mim_50p8

foundry: gds
	$(PYTHON) layout/devices/device_cells.py $(MIM_UNITS)
	signoff extract layout/devices/devices.toml $(MIM_UNITS)
	for cell in $(DRAWN) okemix_buf; do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	$(PYTHON) layout/foundry_mim.py --units build/extracted --cells build/extracted --out build/foundry $(DRAWN)
	$(PYTHON) layout/merge_fingers.py --cells build/foundry --out build/foundry/merged okemix_bias okemix_tank
	$(PYTHON) layout/merge_fingers.py --cells build/extracted --out build/extracted/merged $(MERGED)

# Each device function of the layout script alone, outside CI
devices: venv
	$(PYTHON) layout/devices/device_cells.py
	signoff run layout/devices/devices.toml --only drc,lvs

# The PNG files in doc/img are committed; this remakes them from the GDS.
images: gds
	$${PYTHON_EXE:-python3} layout/render.py $(DRAWN) okemix_buf

test: venv
	$(PYTHON) -m pytest -q tests

# Every MIM scaled by plus and minus 2.4% around the drawn values on the
# foundry-true view, outside CI. A missed row is a figure here, so the table
# fails only where a run left no value. doc/balun.md records the table.
MIM_SCALES := 0.976 0.988 1.0 1.012 1.024 1.036 1.048

mim-sweep: gmid foundry
	@for scale in $(MIM_SCALES); do \
	    $(PYTHON) layout/foundry_mim.py --units build/extracted --cells build/extracted \
	        --out build/mim_sweep/$$scale --mim-scale $$scale $(DRAWN) > /dev/null || exit 1; \
	    $(PYTHON) layout/merge_fingers.py --cells build/mim_sweep/$$scale --out build/mim_sweep/$$scale/merged \
	        okemix_bias okemix_tank > /dev/null || exit 1; \
	    signoff sim signoff/okemix.toml balun_ac tank_ac --corner ss_cold,tt,ff_hot -D foundry=build/mim_sweep/$$scale \
	        --out build/signoff/mim_sweep_$$scale > build/mim_sweep/$$scale.log 2>&1 \
	        || echo "scale $$scale: a row missed or the run failed (build/mim_sweep/$$scale.log)"; \
	done
	$(PYTHON) -m okemix.mim_sweep $(addprefix build/signoff/mim_sweep_,$(MIM_SCALES))

# Both balun coils scaled from -6% to +6% at the two extremes, outside CI. A
# missed row is a figure here, so the table fails only where a run left no
# value. doc/balun.md records the table and its window.
COIL_SCALES := 0.94 0.95 0.96 0.97 0.98 0.99 1.0 1.01 1.02 1.03 1.04 1.05 1.06

coil-sweep: gmid foundry
	@mkdir -p build/coil_sweep
	@for scale in $(COIL_SCALES); do \
	    signoff sim signoff/okemix.toml balun_ac --corner ss_cold,ff_hot --at lt_scale=$$scale \
	        --out build/signoff/coil_sweep_$$scale > build/coil_sweep/$$scale.log 2>&1 \
	        || echo "scale $$scale: a row missed or the run failed (build/coil_sweep/$$scale.log)"; \
	done
	$(PYTHON) -m okemix.coil_sweep $(addprefix build/signoff/coil_sweep_,$(COIL_SCALES))

# The first figures quickly, at the band centre with the nominal loop and coils:
# the band edges, their variants and the mismatch samples are left to make check.
mixer: gmid foundry
	signoff sim signoff/okemix.toml conv --corner tt --samples 0 --at frf=2.6e9 --at dloop=0 --at lt_scale=1

# The mixer's configuration takes all eight cores, and the drawn cells and the
# crossing run beside it on two more, one after another, for their first minutes.
# Under make check, pytest runs first beside it too.
SIDE_CONFIGS := $(filter-out signoff/okemix.toml,$(CONFIGS))
BESIDE :=

signoff: gmid foundry
	@echo "signoff/pending:"
	@cat signoff/pending
	@mkdir -p build/logs
	@signoff run signoff/okemix.toml -j 8 > build/logs/okemix.log 2>&1 & mixer=$$!; \
	status=0; \
	$(BESIDE) \
	for config in $(SIDE_CONFIGS); do echo "signoff run $$config"; signoff run $$config -j 2 || status=1; done; \
	wait $$mixer || status=1; \
	echo "signoff run signoff/okemix.toml"; cat build/logs/okemix.log; \
	exit $$status

# Magic's raw extraction of every drawn cell in the whole mixer, with the MIM
# term left in, outside CI. The datasheet sets its figures beside the signed-off ones.
raw-view: gmid foundry
	@mkdir -p build/logs
	-signoff run signoff/okemix.toml --only spec -D foundry=build/extracted --out build/signoff/okemix_raw > build/logs/okemix_raw.log 2>&1
	@tail -1 build/logs/okemix_raw.log

check: BESIDE = echo "pytest"; $(PYTHON) -m pytest -q tests || status=1;
check: venv signoff

# Each block's shortest bench and the whole mixer at the crossings of the
# ranges, outside CI. doc/crossings.md records the figures.
CROSSINGS := ff_hot_lowv ss_lowrc_cold ss_lowrc_hot ff_highrc_cold ff_highrc_hot ff_highrc_hot_lowv ss_hot
CROSSING_BENCHES := balun_ac tank_ac buf_ac quad_tail conv

crossings: gmid
	@mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    echo "signoff sim bench/crossings.toml $$bench --corner $$corner --samples 0"; \
	    signoff sim bench/crossings.toml $$bench --corner $$corner --samples 0 \
	        > build/crossings/$$corner.$$bench.log 2>&1 || echo "missed or failed: $$corner $$bench"; \
	    cp build/signoff/crossings.sim.$$bench/spec/values.csv build/crossings/$$corner.$$bench.csv; \
	done; done
	$(PYTHON) -m okemix.crossings build/crossings > build/crossings/table.md
	@echo "wrote build/crossings/table.md"

# Two-tone intermodulation of the whole mixer at tt, outside CI. doc/two_tone.md
# records the figures.
two-tone: gmid foundry
	signoff sim bench/two_tone.toml two_tone model --corner tt

# Channel noise of the four switches at the load from seeded random currents,
# at tt, outside CI. The noise run and its floor take about 20 minutes each,
# side by side, because the random draws cut the time step every 10 ps.
switch-noise: gmid foundry
	signoff sim bench/switch_noise.toml switch_noise --corner tt --at frf=2.6e9

# Datasheet from a full `signoff run signoff/okemix.toml` and `make raw-view`,
# outside CI; COMMIT=HASH names the commit that the runs were made on.
datasheet: venv
	$(PYTHON) -m okemix.datasheet --run build/signoff/okemix --raw build/signoff/okemix_raw $(if $(COMMIT),--commit $(COMMIT))

clean:
	rm -rf build
