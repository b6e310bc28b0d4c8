# Gyrerail build and test targets

CONFIG := signoff/gyrerail.toml
CORNER ?= tt
BENCH ?= loop_dc_schematic
PYTHON_EXE ?= python3

.PHONY: all loop bench layout unit test signoff crossings spectrum spectrum_loop spectrum_blocks plots clean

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

# run the transistor loop with the extracted core for eight 2,048-clock records of a -6 dBFS tone at bin 5
# (156.25 kHz), one at each starting phase of TONE_PHASES, at one corner (CORNER, tt by default), outside
# CI, and the model and noise benches at that corner beside it (make -j2 spectrum); pool the records in
# power, add the input noise, and hold the SNDR to 64 dB and the noiseless model to 1.5 dB of the loop.
# CORNER=ss_cold_half_step runs ss_cold at half the deck's maximum step, to check that the step has converged.
TONE_PHASES ?= 0,45,90,135,180,225,270,315
spectrum: spectrum_loop spectrum_blocks
	python3 tools/spectrum_compare.py --model build/spectrum_model_$(CORNER)/spec/model/$(CORNER) \
		--noise build/spectrum_noise_$(CORNER)/spec/noise/$(CORNER)_temp_* build/spectrum_$(CORNER)/spec/spectrum/$(CORNER)_*

spectrum_loop: layout
	signoff sim spectrum/gyrerail.toml spectrum --corner $(CORNER) --samples 0 --at tone_phase=$(TONE_PHASES) -j $(CORES) --out build/spectrum_$(CORNER)

# the noise bench at the corner's own temperature (its row takes 125 C)
NOISE_TEMP = $(if $(findstring _cold,$(CORNER)),-40,$(if $(findstring _hot,$(CORNER)),125,27))
spectrum_blocks: layout
	signoff sim spectrum/gyrerail.toml model --corner $(CORNER) --samples 0 -j 1 --out build/spectrum_model_$(CORNER)
	signoff sim spectrum/gyrerail.toml noise --corner $(CORNER) --samples 0 --at temp=$(NOISE_TEMP) -j 1 --out build/spectrum_noise_$(CORNER)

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

# The modulator takes every core, and each side configuration a quarter of them besides, at least one. The
# core's runs (about 5,000 s of CPU) end long before the modulator's (about 30,000 s), so the host carries a
# quarter more runs than cores only while they last, and no core stands idle once they have ended.
CORES := $(shell nproc 2>/dev/null || echo 1)
SIDE_JOBS := $(shell jobs=$$(( $(CORES) / 4 )); echo $$(( jobs > 1 ? jobs : 1 )))
MODULATOR_JOBS := $(CORES)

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
