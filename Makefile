CONFIG := signoff/abeam_delta.toml
CORNER ?= tt
PYTHON ?= python3
JOBS ?= $(shell nproc)

RTL := rtl/conversion_control.sv rtl/conversion_control_cosim.sv
LOGIC := build/rtl/conversion_control.vvp

KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3

.PHONY: all rtl logic tran psr gain memory flow unit test signoff crossings tran-mismatch model-mismatch gds lvs layout-png model-sndr datasheet clean

all: rtl gds

# LOGIC
rtl: $(LOGIC)

$(LOGIC): $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/conversion_control_cosim.sv rtl/conversion_control.sv

# LOGIC BENCHES
logic:
	signoff sim $(CONFIG) logic reset --out build/logic_sim

# BENCHES AT ONE CORNER
tran: rtl gds
	signoff sim $(CONFIG) tran --corner $(CORNER)

psr: rtl
	signoff sim $(CONFIG) psr --corner $(CORNER)

gain: rtl
	signoff sim $(CONFIG) gain --corner $(CORNER)

memory:
	signoff sim $(CONFIG) memory --corner $(CORNER)

# REAL-NUMBER MODEL
# The model bench at ss, with its block runs; the spectrum is left in build/model_sndr.
MODEL_RUN := build/model_sndr/spec/model/ss

model-sndr: rtl gds
	signoff sim $(CONFIG) model --corner ss --out build/model_sndr
	@grep -h "^sndr_db" $(MODEL_RUN)/command.log
	@echo "spectrum: $(MODEL_RUN)/spectrum.csv"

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
	@mkdir -p build
	@echo "sign-off run of commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown), $$(date -u +%F)" > build/signoff_run.txt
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

# The model at ss with 30 seeded mismatch draws, outside CI.
model-mismatch: rtl gds
	signoff sim crossings/abeam_delta_model_mismatch.toml model_mismatch --corner ss --out build/model_mismatch

# DATASHEET
# Tables and plots of doc/datasheet.md come from the last whole sign-off run (make signoff).
SIGNOFF_RUN := build/signoff/abeam_delta

datasheet:
	$(PYTHON) doc/datasheet.py $(SIGNOFF_RUN) doc

clean:
	rm -rf build
