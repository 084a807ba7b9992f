# vouchop

KIT       ?= ihp-sg13g2
CONFIG    ?= signoff/vouchop.toml
BUILD_DIR ?= build
RTL_DIR   ?= rtl
PYTHON    ?= python3
CORNER    ?= tt

CHIP_RUN  := $(BUILD_DIR)/signoff/vouchop.sim.chip/spec/chip/$(CORNER)
KNOWN_KITS := ihp-sg13g2

include $(RTL_DIR)/cosim.mk

.PHONY: help check chip test unit signoff clean

help:
	@echo "make chip     the chip bench at $(CORNER): calibration, then gain with the choppers clocked, and doc/chip_$(CORNER).png"
	@echo "make test     unit tests, then signoff run on every configuration in signoff/"
	@echo "make cosim    the calibration logic as a d_cosim library"
	@echo "make check    the kit and the tools that the flow needs"
	@echo "make clean    remove $(BUILD_DIR)"

check:
	@test -n "$(PDK_ROOT)" || { echo "check: PDK_ROOT is not set" >&2; exit 1; }
	@case " $(KNOWN_KITS) " in *" $(KIT) "*) ;; \
	    *) echo "check: unknown kit '$(KIT)', this design is for $(KNOWN_KITS)" >&2; exit 1;; esac
	@test -d "$(PDK_ROOT)/$(KIT)" || { echo "check: $(PDK_ROOT)/$(KIT) does not exist" >&2; exit 1; }
	@for tool in ngspice verilator signoff $(PYTHON); do \
	    command -v $$tool >/dev/null 2>&1 || { echo "check: $$tool is not on PATH" >&2; exit 1; }; \
	done

chip: check cosim
	signoff sim $(CONFIG) chip --corner $(CORNER) --samples 0
	$(PYTHON) scripts/plot_chip.py $(CHIP_RUN)/chip.txt -o doc/chip_$(CORNER).png \
	    --title "chip bench, $(CORNER), schematic"

unit: check cosim
	$(PYTHON) -m pytest -q tests

signoff: check cosim
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: unit signoff

clean:
	rm -rf $(BUILD_DIR)
