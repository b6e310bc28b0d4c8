# Gyrerail build and test targets

CONFIG := signoff/gyrerail.toml
CORNER ?= tt
BENCH ?= loop_dc_schematic
PYTHON_EXE ?= python3

.PHONY: all loop bench layout unit test signoff crossings clean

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

# test the project's own scripts
unit:
	python3 -m unittest discover -s tests -v

# the project's tests, then the whole sign-off
test: unit signoff

# sign off the drawn core, then the modulator, and fail if either fails
signoff: layout
	status=0; \
	for config in signoff/core.toml $(CONFIG); do signoff run $$config || status=1; done; \
	exit $$status

clean:
	rm -rf build spec
