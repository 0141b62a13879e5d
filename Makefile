# =============================================================================
# Makefile  sasexg build, simulation and sign-off targets
# =============================================================================

CONFIG  := signoff/sasexg.toml
CORNER  ?= tt
BENCH   ?= channel
PYTHON  ?= python3

.PHONY: all generate test sim signoff check pending kit powerup crossings overload recovery plots clean

all: generate

# generated netlists
generate: build/gen/sasexg_capfb.spice

build/gen/sasexg_capfb.spice: tools/gen_capfb.py
	$(PYTHON) tools/gen_capfb.py $@

# drawn LNA core
.PHONY: layout
layout: build/gds/sasexg_lna.gds

build/gds/sasexg_lna.gds: layout/sasexg_lna.py tools/gen_capfb.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/sasexg_lna.py

# measurement code
test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner
sim: generate
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the whole sign-off of every configuration, then the open items
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: generate layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || exit 1; \
	done

check: generate layout test rules signoff pending

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# kit measurements, outside CI
KIT_RUNS := pseudores_element:tt pseudores_element:slow_cold pseudores_element:fast_hot \
            pseudores_stack:slow_cold \
            pseudores_stack:tt pseudores_stack:fast_hot rppd_noise:tt \
            hv_pmos_flicker:tt hv_pmos_flicker:slow_cold hv_pmos_flicker:fast_hot \
            hv_pmos_gate:tt hv_pmos_gate:fast_hot input_abstol:tt \
            settling_element:tt settling_element:slow_cold settling_element:fast_hot \
            restore_leakage:tt restore_leakage:slow_cold restore_leakage:fast_hot
kit:
	@for run in $(KIT_RUNS); do \
	  deck=$${run%%:*}; corner=$${run##*:}; \
	  echo "== $$deck $$corner"; tools/kitrun.sh kit/$$deck.sp $$corner || exit 1; \
	done

# channel from zero supply until the LNA output is back at VREF, outside CI
powerup: generate
	tools/kitrun.sh benches/powerup.sp $(CORNER)

# each block's shortest bench at the crossings of the proof range, outside CI
CROSSINGS := ss_hot ff_low_hot ff_high_cold ss_passive_bcs ff_passive_wcs
CROSS_BENCHES := startup threshold loop loop_restore ac supply
crossings: generate layout
	@for bench in $(CROSS_BENCHES); do for corner in $(CROSSINGS); do \
	  signoff sim signoff/extra/sasexg_extra.toml $$bench --corner $$corner | grep "^$$bench" || exit 1; \
	done; done

# a minute of electrode reversal cleared by rst, at tt, outside CI
overload: generate layout
	signoff sim signoff/extra/sasexg_extra.toml overload --corner tt

# recovery from a 300 mV electrode step without rst, outside CI
recovery: generate layout
	@for corner in fast_hot tt slow_cold; do \
	  signoff sim signoff/extra/sasexg_extra.toml recovery --corner $$corner | grep "^recovery" || exit 1; \
	done

# datasheet curves from the last sign-off run, outside CI (needs matplotlib)
SOURCE ?= schematic, signoff run of commit $(shell git rev-parse --short HEAD)
plots: layout
	$(PYTHON) tools/plot_datasheet.py build/signoff/sasexg/spec doc/plots --source "$(SOURCE)"
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r tools/draw_layout.py

# layout rules of the drawn LNA
.PHONY: rules
rules: build/gds/sasexg_lna.gds
	$(PYTHON) layout/check_rules.py build/gds/sasexg_lna.gds

clean:
	rm -rf build
