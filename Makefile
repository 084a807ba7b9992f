# vouchop

KIT       ?= ihp-sg13g2
CONFIG    ?= signoff/vouchop.toml
BUILD_DIR ?= build
RTL_DIR   ?= rtl
LAYOUT_DIR ?= layout
GDS_DIR   ?= $(BUILD_DIR)/gds
DOC_DIR   ?= doc
PYTHON    ?= python3
PYTHON_EXE ?= python3
CORNER    ?= tt

CHIP_RUN  := $(BUILD_DIR)/signoff/vouchop.sim.chip/spec/chip/$(CORNER)
KNOWN_KITS := ihp-sg13g2

include $(RTL_DIR)/cosim.mk

.PHONY: help check chip test unit signoff clean layout layout-png headroom crossings logic drift

help:
	@echo "make chip     the chip bench at $(CORNER): calibration, then gain with the choppers clocked, and doc/chip_$(CORNER).png"
	@echo "make test     unit tests, then signoff run on every configuration in signoff/"
	@echo "make cosim    the calibration logic as a d_cosim library"
	@echo "make flow     the calibration logic through OpenROAD on sg13g2_stdcell, with routing violations and slack at the slow and fast corners, in $(BUILD_DIR)/flow"
	@echo "make logic    the calibration logic's testbench around the chip model and its reset test, in Icarus"
	@echo "make layout   the drawn core cells (chopper, first stage, trim DAC) as GDS in $(GDS_DIR)"
	@echo "make layout-png  a PNG of each drawn cell in $(DOC_DIR)"
	@echo "make headroom  V_DS - V_DSAT of the four devices around o1 at ss_cold, tt and ff_hot, schematic only"
	@echo "make crossings  the shortest bench of each block at ss 85 C and ff -40 C, 1.14 and 1.26 V, into doc/crossings.md"
	@echo "make drift    10 seeds calibrated at 27 C, the code held, the offset at -40 C and 85 C, into doc/drift.md"
	@echo "make model    the model bench at $(CORNER): block runs, the model on the chip stimulus, its gain against the transistors'"
	@echo "make ripple   spectra of the chip model's outp - outn after calibration at 0 and +-2 mV, into doc/model_ripple.md and .png"
	@echo "make calibration200  the model bench at every corner, then the chip model's calibration over 200 seeds, into doc/model_calibration.md and .png"
	@echo "make rrl200   the model bench at every corner, then the square wave after ready with the loop on and off over 200 seeds, into doc/model_rrl.md and .png"
	@echo "make rrl_drift  the model bench at tt, -40, 27 and 85 C, then the parts of doc/drift.md with the loop running, into doc/model_rrl_drift.md"
	@echo "make check    the kit and the tools that the flow needs"
	@echo "make clean    remove $(BUILD_DIR)"

check:
	@test -n "$(PDK_ROOT)" || { echo "check: PDK_ROOT is not set" >&2; exit 1; }
	@case " $(KNOWN_KITS) " in *" $(KIT) "*) ;; \
	    *) echo "check: unknown kit '$(KIT)', this design is for $(KNOWN_KITS)" >&2; exit 1;; esac
	@test -d "$(PDK_ROOT)/$(KIT)" || { echo "check: $(PDK_ROOT)/$(KIT) does not exist" >&2; exit 1; }
	@for tool in ngspice verilator iverilog signoff $(PYTHON); do \
	    command -v $$tool >/dev/null 2>&1 || { echo "check: $$tool is not on PATH" >&2; exit 1; }; \
	done

# The plot is drawn even when a row of the bench is missed, and make then still fails with
# signoff's status, so a missed row is never hidden.
chip: check cosim layout
	@status=0; signoff sim $(CONFIG) chip --corner $(CORNER) --samples 0 || status=$$?; \
	test -f $(CHIP_RUN)/chip.txt || exit 1; \
	$(PYTHON) scripts/tables/plot_chip.py $(CHIP_RUN)/chip.txt -o doc/chip_$(CORNER).png \
	    --title "chip bench, $(CORNER), rrl high, core extracted, other blocks schematic" || exit 1; \
	exit $$status

logic:
	sh scripts/flow/logic_bench.sh

headroom: check
	signoff sim $(CONFIG) headroom --schematic --corner ss_cold,tt,ff_hot --samples 0 --out $(BUILD_DIR)/headroom

CROSSING_BENCHES := ota_ac loop cm_step op chopper phases latch rrl

crossings: check cosim layout
	@status=0; for bench in $(CROSSING_BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner ss_cold --at temp=85 --at vdd=1.14,1.26 --samples 0 -j 2 \
	        --out $(BUILD_DIR)/crossings/ss_hot/$$bench || status=1; \
	    signoff sim $(CONFIG) $$bench --corner ff_hot --at temp=-40 --at vdd=1.14,1.26 --samples 0 -j 2 \
	        --out $(BUILD_DIR)/crossings/ff_cold/$$bench || status=1; \
	done; \
	$(PYTHON) scripts/tables/crossings_table.py $(BUILD_DIR)/crossings $(CROSSING_BENCHES) -o $(DOC_DIR)/crossings.md || status=1; \
	exit $$status

drift: check cosim layout
	signoff sim $(CONFIG) trim_drift --corner tt --samples 10 -j 2 --out $(BUILD_DIR)/drift
	$(PYTHON) scripts/tables/drift_table.py $(BUILD_DIR)/drift/spec/trim_drift -o $(DOC_DIR)/drift.md \
	    --run "make drift (signoff sim of benches/trim_drift.sp, tt, 10 seeds, core extracted)"

.PHONY: model
model: check layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 -j 1 --out $(BUILD_DIR)/model/run_$(CORNER)

.PHONY: ripple calibration200 rrl200 rrl_drift
ripple:
	$(PYTHON) scripts/model/model_ripple.py --out $(BUILD_DIR)/model/ripple \
	    --png $(DOC_DIR)/model_ripple.png --table $(DOC_DIR)/model_ripple.md

MODEL_CORNERS := tt ss_cold ff_hot

calibration200: check layout
	@status=0; for corner in $(MODEL_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --samples 0 -j 1 --out $(BUILD_DIR)/model/run_$$corner || status=1; \
	done; \
	$(PYTHON) scripts/model/model_calibration.py --seeds 200 --out $(BUILD_DIR)/model/calibration \
	    $(foreach corner,$(MODEL_CORNERS),--corner $(corner)=$(BUILD_DIR)/model/run_$(corner)/spec/model/$(corner)/model_parameters.txt) \
	    --table $(DOC_DIR)/model_calibration.md --png $(DOC_DIR)/model_calibration.png || status=1; \
	exit $$status

MODEL_PARAMETERS = $(BUILD_DIR)/model/run_$(1)/spec/model/$(2)/model_parameters.txt

rrl200: check layout
	@status=0; for corner in $(MODEL_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --samples 0 -j 1 --out $(BUILD_DIR)/model/run_$$corner || status=1; \
	done; \
	$(PYTHON) scripts/model/model_rrl.py --seeds 200 --jobs 2 --out $(BUILD_DIR)/model/rrl \
	    $(foreach corner,$(MODEL_CORNERS),--corner $(corner)=$(call MODEL_PARAMETERS,$(corner),$(corner))) \
	    --table $(DOC_DIR)/model_rrl.md --png $(DOC_DIR)/model_rrl.png \
	    --run "make rrl200, signoff sim of the model bench at each corner, core extracted" || status=1; \
	exit $$status

rrl_drift: check layout
	@status=0; for temperature in -40 85; do \
	    signoff sim $(CONFIG) model --corner tt --at temp=$$temperature --samples 0 -j 1 \
	        --out $(BUILD_DIR)/model/run_tt_$$temperature || status=1; \
	done; \
	signoff sim $(CONFIG) model --corner tt --samples 0 -j 1 --out $(BUILD_DIR)/model/run_tt || status=1; \
	$(PYTHON) scripts/model/model_rrl_drift.py --drift $(DOC_DIR)/drift.md --out $(BUILD_DIR)/model/rrl_drift \
	    --parameters=-40=$(call MODEL_PARAMETERS,tt_-40,tt_temp_-40.0) \
	    --parameters 27=$(call MODEL_PARAMETERS,tt,tt) \
	    --parameters 85=$(call MODEL_PARAMETERS,tt_85,tt_temp_85.0) \
	    --table $(DOC_DIR)/model_rrl_drift.md \
	    --run "make rrl_drift, signoff sim of the model bench at tt and at tt with temp=-40 and temp=85, core extracted" \
	    || status=1; \
	exit $$status

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/$(KIT)/libs.tech/klayout $(PYTHON_EXE) $(LAYOUT_DIR)/vouchop_core.py $(GDS_DIR)

layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/$(KIT)/libs.tech/klayout $(PYTHON_EXE) $(LAYOUT_DIR)/plot_layout.py $(GDS_DIR) $(DOC_DIR)

.PHONY: flow
flow:
	scripts/flow/flow.sh

unit: check cosim
	$(PYTHON) -m pytest -q tests

signoff: check cosim layout
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: unit signoff

clean:
	rm -rf $(BUILD_DIR)
