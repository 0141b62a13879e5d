# =============================================================================
# Makefile  sasexg build, simulation and sign-off targets
# =============================================================================

CONFIG  := signoff/sasexg.toml
CORNER  ?= tt
BENCH   ?= channel
PYTHON  ?= python3

.PHONY: all generate test sim model signoff check pending kit powerup crossings overload recovery steady datasheet ecg plots clean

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
sim: generate layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the model bench at one corner: block decks, then Icarus and Verilator
model: generate layout
	signoff sim $(CONFIG) model --corner $(CORNER)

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

# the thd bench's tone and a full-swing tone held for 7.5 s at fast_hot, outside
# CI; about 75 minutes of CPU a tone
steady: generate layout
	signoff sim signoff/extra/sasexg_extra.toml steady --corner fast_hot --at tone_vpp=0.0025,0.003 \
	  | grep -v "^history"

# recovery from a 300 mV electrode step without rst, outside CI
recovery: generate layout
	@for corner in fast_hot tt slow_cold; do \
	  signoff sim signoff/extra/sasexg_extra.toml recovery --corner $$corner | grep "^recovery" || exit 1; \
	done

# datasheet figures that no limit bounds, at the three corners, outside CI
# Every run goes on after a failure, and the target fails at the end.
DATASHEET_BENCHES := psrr slew swing ota_sizing
DATASHEET_CORNERS := tt slow_cold fast_hot
datasheet: generate layout
	@status=0; for bench in $(DATASHEET_BENCHES); do for corner in $(DATASHEET_CORNERS); do \
	  out=$$(/usr/bin/time -f "$$bench $$corner: user_s=%U system_s=%S" \
	    signoff sim signoff/extra/sasexg_extra.toml $$bench --corner $$corner 2>&1) || status=1; \
	  echo "$$out" | grep "^$$bench"; \
	done; done; exit $$status

# synthetic ECG through the model at three corners and its first second
# through the transistors at tt, outside CI (needs matplotlib)
# Every corner goes on after a failure, and the target fails at the end.
ECG_CORNERS := tt slow_cold fast_hot
ECG_SOURCE  ?= model, make ecg, working tree on top of commit $(shell git rev-parse --short HEAD)
ECG_RUN     := build/signoff/sasexg_extra.sim.ecg/spec/ecg/tt
ECG_MODEL   := build/signoff/sasexg.sim.model/spec/model

ecg: generate layout build/ecg/transistors/ecg.raw
	@status=0; for corner in $(ECG_CORNERS); do \
	  echo "== model bench $$corner"; rm -rf build/ecg/$$corner; mkdir -p build/ecg/$$corner; \
	  signoff sim $(CONFIG) model --corner $$corner > build/ecg/model_$$corner.log 2>&1 || status=1; \
	  grep "^row" build/ecg/model_$$corner.log; \
	  cp $(ECG_MODEL)/$$corner/include/sasexg_params.svh build/ecg/$$corner/ || status=1; \
	done; \
	echo "== synthetic ECG"; \
	$(PYTHON) model/ecg.py transistors build/ecg/transistors/ecg.raw --log build/ecg/transistors/run.log \
	  > build/ecg/transistors/figures.log || status=1; \
	$(PYTHON) tools/run_ecg.py build/ecg --transistors build/ecg/transistors/figures.log \
	  --plot doc/plots/ecg.png --source "$(ECG_SOURCE)" || status=1; \
	exit $$status

# The transistors' second takes about half an hour of CPU, so it runs again
# only when the deck, the record, the cells or the drawn core change.
build/ecg/transistors/ecg.raw: benches/ecg.sp build/ecg/ecg_1s.txt cells/*.spice benches/sasexg_params.spice \
                               build/gds/sasexg_lna.gds
	signoff sim signoff/extra/sasexg_extra.toml ecg --corner tt > build/ecg/transistors.log 2>&1 || \
	  { tail -3 build/ecg/transistors.log; exit 1; }
	mkdir -p $(@D)
	cp $(ECG_RUN)/run.log $(ECG_RUN)/post.log $(@D)/
	cp $(ECG_RUN)/ecg.raw $@

# The record is replaced only when its content changes, to keep the run above.
build/ecg/ecg_1s.txt: model/ecg.py
	@mkdir -p $(@D)
	$(PYTHON) model/ecg.py pwl $@.new --seconds 1
	@if cmp -s $@.new $@; then rm $@.new; else mv $@.new $@; fi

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
