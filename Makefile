CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := sp noise loop startup det function compression toggle
CROSSING_BENCHES := $(BENCHES) bias_block det_block float_test
CROSSING_CORNERS := ss_bcs_hot,ss_bcs_cold,ff_wcs_cold,ff_wcs_hot,ss_high_hot
CORNER ?= typical
CORNERS := typical,slow,slow_cold,fast,fast_hot
JOBS ?= $(shell nproc)

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= /opt/eda/bin/python3

# project venv, first on the PATH of every recipe
# The PATH is exported because signoff starts each bench's post and command
# with the caller's PATH, and they need the venv's packages too.
VENV := build/venv
export PATH := $(abspath $(VENV)/bin):$(PATH)

# views for integration run on three cores, because the machine is shared
comma := ,
VIEW_CORNERS := $(CORNERS)
TOUCHSTONE_RUN := signoff sim signoff/lna.toml sp --corner $(VIEW_CORNERS) -j 3 --out build/touchstone/run
MISMATCH_SAMPLES := 200
MISMATCH_RUN := signoff sim signoff/lna.toml mismatch --corner slow --samples $(MISMATCH_SAMPLES) -j 3 --out build/mismatch_long
DETECTOR_RUN := signoff sim signoff/lna.toml det_transfer --corner typical,slow,fast -j 3 --out build/detector

.PHONY: all benches venv test unit signoff crossings linearity datasheet lock clean layout extract plot touchstone mismatch-long detector

all: benches

# typical-corner figures of every deck on the extracted core, in one parallel run
benches: venv extract
	signoff sim signoff/lna.toml $(BENCHES) --corner $(CORNER) -j $(JOBS)

# venv from requirements.txt, rebuilt when that file changes
# The old venv is removed first, because python3 on the PATH would otherwise be
# its own interpreter.
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

test: unit signoff

unit: venv
	python3 -m pytest -q tests

# every configuration, after the core's layout and its merged extraction
signoff: venv extract
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# eleven benches once at the crossings named in crossings/crossings.toml, outside CI
# a missed row still writes the report, and the target then fails with the run
crossings: venv extract
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) --out build/crossings; \
	status=$$?; \
	python3 doc/crossings.py build/crossings/spec/values.csv \
		"signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0" > doc/crossings.rst || exit 1; \
	exit $$status

# the model's sweep over input power and both two-tone runs against the
# extracted core's gain from -40 to -20 dBm, at every corner, outside CI
linearity: venv extract
	signoff sim signoff/lna.toml model linearity --corner $(CORNERS) -j $(JOBS) --out build/linearity; \
	status=$$?; \
	python3 doc/linearity.py build/linearity \
		"signoff sim signoff/lna.toml model linearity --corner $(CORNERS) --out build/linearity" > doc/linearity.rst || exit 1; \
	exit $$status

# the datasheet's tables and curves from the last signoff run of
# signoff/lna.toml and the last `make detector`, with the branch currents of the
# schematic at typical
datasheet: venv
	signoff sim signoff/lna.toml branches --corner typical --schematic --out build/branches
	python3 doc/datasheet.py build/signoff/lna build/branches build/detector "signoff run signoff/lna.toml" \
		"signoff sim signoff/lna.toml branches --corner typical --schematic" "$(DETECTOR_RUN)" > doc/datasheet_results.rst
	python3 doc/plots.py --spec build/signoff/lna/spec --detector build/detector/spec

# one Touchstone file a corner from the sp bench, 0.1 to 10 GHz in 50 ohm
touchstone: venv extract
	$(TOUCHSTONE_RUN); \
	status=$$?; \
	for corner in $(subst $(comma), ,$(VIEW_CORNERS)); do \
		python3 -m measure.touchstone build/touchstone/run/spec/sp/$$corner/sp.dat build/touchstone/lna_$$corner.s2p || exit 1; \
	done; \
	exit $$status

# 200 mismatch samples at slow, outside CI
# a sample outside the row still writes the report, and the target then fails with the run
mismatch-long: venv extract
	$(MISMATCH_RUN); \
	status=$$?; \
	python3 doc/mismatch_long.py build/mismatch_long/spec/values.csv $(MISMATCH_SAMPLES) "$(MISMATCH_RUN)" || exit 1; \
	exit $$status

# detector transfer from -40 to -20 dBm, outside CI
detector: venv extract
	$(DETECTOR_RUN)

# refresh the locked limits from the shared lock, when it is beside the project
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# drawn core, its extraction with each device's fingers merged, and its picture
# the kit's PCell library writes and deletes a fixed file in the temporary
# folder as it loads, so each tree gets its own to let two builds run at once
# LU.b is checked here on every part of the N+ active, which the kit's deck
# used by signoff does not do; a part beyond the tie reach fails the build
layout:
	mkdir -p build/tmp
	TMPDIR=$(abspath build/tmp) KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/lna_core.py
	$(PYTHON_EXE) layout/latchup.py build/layout/lna_core.gds

extract: venv layout
	signoff extract signoff/lna_core.toml lna_core -D merged=
	python3 layout/merge_fingers.py build/extracted/lna_core.spice build/extracted/lna_core_merged.spice

plot: layout
	mkdir -p build/tmp
	TMPDIR=$(abspath build/tmp) KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/plot.py build/layout/lna_core.gds doc/lna_core_layout.png

clean:
	rm -rf build
