# Gyrerail build and test targets

CONFIG := signoff/gyrerail.toml
CORNER ?= tt
BENCH ?= loop_dc_schematic

.PHONY: all loop bench unit test signoff crossings clean

all: loop

# run the typical-corner loop and print its DC transfer
loop:
	signoff sim $(CONFIG) loop_dc_schematic --corner tt

# run one bench at one corner while designing
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# test the project's own scripts
unit:
	python3 -m unittest discover -s tests -v

# the project's tests, then the whole sign-off
test: unit signoff

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build spec
