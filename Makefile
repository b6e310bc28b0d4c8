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

# sign off the drawn core and the modulator side by side on separate cores, two for the core's short runs
# and six for the loop's long ones, so that no run waits on another's; print the core's report after the
# modulator's, and fail if either fails
signoff: layout
	mkdir -p build
	signoff run -j 2 signoff/core.toml > build/signoff_core.log 2>&1 & core=$$!; \
	status=0; \
	signoff run -j 6 $(CONFIG) || status=1; \
	wait $$core || status=1; \
	cat build/signoff_core.log; \
	exit $$status

clean:
	rm -rf build spec
