CONFIG := signoff/abeam_delta.toml
CORNER ?= tt
PYTHON ?= python3
JOBS ?= $(shell nproc)

RTL := rtl/conversion_control.sv rtl/conversion_control_cosim.sv
LOGIC := build/rtl/conversion_control.vvp

KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3

.PHONY: all rtl tran psr gain memory flow unit test signoff crossings tran-mismatch gds lvs layout-png model-sndr datasheet clean

all: rtl gds

# LOGIC
rtl: $(LOGIC)

$(LOGIC): $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/conversion_control_cosim.sv rtl/conversion_control.sv

# BENCHES AT ONE CORNER
tran: rtl
	signoff sim $(CONFIG) tran --corner $(CORNER)

psr: rtl
	signoff sim $(CONFIG) psr --corner $(CORNER)

gain: rtl
	signoff sim $(CONFIG) gain --corner $(CORNER)

memory:
	signoff sim $(CONFIG) memory --corner $(CORNER)

# LOGIC FLOW
flow:
	$(PYTHON) benches/flow.py

# CROSSINGS
# Each block's shortest bench once at the crossings, outside CI. One corner per call, because
# signoff refuses a deck without {vdd} (clock) once the corners of a call differ in vdd.
CROSSINGS := crossings/abeam_delta_crossings.toml
CROSSING_CORNERS := ss_cold ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := memory leakage preamp startup rdy clock gain

crossings: rtl gds
	status=0; for corner in $(CROSSING_CORNERS); do \
	    signoff sim $(CROSSINGS) $(CROSSING_BENCHES) --corner $$corner -j 2 --out build/crossings/$$corner || status=1; \
	done; exit $$status

# The whole modulator with three fixed mismatch draws at tt, outside CI.
tran-mismatch: rtl gds
	signoff sim crossings/abeam_delta_mismatch.toml tran --corner tt --samples 3 -j 3 --out build/tran_mismatch

# TESTS
unit: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl gds
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending
	signoff run signoff/quantizer.toml -j $(JOBS)
	signoff run $(CONFIG) -j $(JOBS)

test: unit signoff

# LAYOUT
gds:
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/quantizer.py

lvs: gds
	signoff extract signoff/quantizer.toml quantizer

layout-png: gds
	$(PYTHON_EXE) layout/plot.py build/gds/quantizer.gds doc/quantizer_layout.png

# NOT BUILT YET
model-sndr datasheet:
	@echo "make $@: not built yet, listed in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
