# Gyrerail build and test targets

CONFIG := signoff/gyrerail.toml
CORNER ?= tt
BENCH ?= loop_dc_schematic
PYTHON_EXE ?= python3

.PHONY: all loop bench layout unit test signoff crossings spectrum plots clean

all: loop

# run the typical-corner loop and print its DC transfer
loop:
	signoff sim $(CONFIG) loop_dc_schematic --corner tt

# run one bench at one corner while designing
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# draw the core into build/layout/core.gds with klayout.db
layout:
	$(PYTHON_EXE) layout/core.py

# run each block's shortest bench at the corner crossings, outside CI, into doc/crossings.md
crossings:
	python3 crossings/run_crossings.py

# run the transistor loop with the extracted core for four 8,192-clock records of a -6 dBFS tone at one corner
# (CORNER, tt by default), outside CI, and the noiseless model of the last sign-off run on the same records
TONE_BINS ?= 11,13,17,19
spectrum: layout
	signoff sim spectrum/gyrerail.toml spectrum --corner $(CORNER) --samples 0 --at tone_bin=$(TONE_BINS) -j 4 --out build/spectrum_$(CORNER)
	python3 tools/spectrum_compare.py --model build/signoff/gyrerail/spec/model/$(CORNER) build/spectrum_$(CORNER)/spec/spectrum/$(CORNER)_tone_bin_*

# make the datasheet's plots from the last sign-off runs, in a virtual environment with matplotlib
plots:
	python3 -m venv --system-site-packages build/plots-venv
	build/plots-venv/bin/pip install -q matplotlib
	build/plots-venv/bin/python doc/plots/make_plots.py

# test the project's own scripts
unit:
	python3 -m unittest discover -s tests -v

# the project's tests, then the whole sign-off
test: unit signoff

# configurations signed off beside the modulator's, one line each
SIDE_CONFIGS := \
	signoff/core.toml

# Each side configuration takes three eighths of the cores, at most one for each of its three corners and at
# least one, because the core's late-decision runs are nearly as long as a loop run. The modulator takes the
# rest, and at least one job.
CORES := $(shell nproc 2>/dev/null || echo 1)
SIDE_JOBS := $(shell jobs=$$(( $(CORES) * 3 / 8 )); jobs=$$(( jobs < 3 ? jobs : 3 )); echo $$(( jobs > 1 ? jobs : 1 )))
MODULATOR_JOBS := $(shell jobs=$$(( $(CORES) - $(SIDE_JOBS) * $(words $(SIDE_CONFIGS)) )); echo $$(( jobs > 1 ? jobs : 1 )))

# sign off the side configurations and the modulator at once, so that no short run waits on a long one;
# print each side report after the modulator's, and fail if any run fails
signoff: layout
	mkdir -p build
	@echo "signing off on $(CORES) cores: $(MODULATOR_JOBS) jobs for $(CONFIG), $(SIDE_JOBS) for each of $(SIDE_CONFIGS)"
	pids=""; \
	for config in $(SIDE_CONFIGS); do \
		signoff run -j $(SIDE_JOBS) $$config > build/signoff_$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; \
	signoff run -j $(MODULATOR_JOBS) $(CONFIG) || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(SIDE_CONFIGS); do cat build/signoff_$$(basename $$config .toml).log; done; \
	exit $$status

clean:
	rm -rf build spec
