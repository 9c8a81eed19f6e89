CORNER ?= typ
CORNERS ?= typ,slow_cold,fast_hot
# A corner may also be named by its process: tt, ss or ff.
comma := ,
empty :=
space := $(empty) $(empty)
process_corner = $(patsubst tt,typ,$(patsubst ss,slow_cold,$(patsubst ff,fast_hot,$(1))))
corner_name = $(subst $(space),$(comma),$(strip $(call process_corner,$(subst $(comma),$(space),$(1)))))
SEEDS ?= 20
JOBS ?= $(shell nproc)
CONFIG = signoff/thinstep.toml
SIM = signoff sim $(CONFIG) -j $(JOBS)
PYTHON ?= python3
STAMP = build/setup.stamp

.PHONY: setup logic extracted generate check-generated sim mc model datasheet unit-mc bias bias-crossing case-restart case-flipped wakeup-cases full-scale-draws baseline crossings layout test signoff clean

# SET-UP
$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

setup: $(STAMP) logic layout extracted

logic: build/logic/thinstep_logic.vvp

build/logic/thinstep_logic.vvp: rtl/thinstep_logic.sv benches/logic/thinstep_logic_cosim.sv benches/logic/build.sh
	sh benches/logic/build.sh

# GENERATED NETLISTS
generate:
	$(PYTHON) design/placement.py
	$(PYTHON) design/array_netlist.py
	$(PYTHON) benches/decks.py
	$(PYTHON) design/baseline/long_netlists.py
	$(PYTHON) benches/baseline_decks.py

check-generated:
	rm -rf build/generated && mkdir -p build/generated/benches build/generated/tests/cases build/generated/baseline
	$(PYTHON) design/placement.py build/generated/placement.txt
	$(PYTHON) design/array_netlist.py build/generated/placement.txt build/generated/thinstep_array.sp
	$(PYTHON) benches/decks.py build/generated/benches
	cmp build/generated/placement.txt design/placement.txt
	cmp build/generated/thinstep_array.sp design/thinstep_array.sp
	cmp build/generated/benches/unit_mc.sp benches/unit_mc.sp
	cmp build/generated/benches/linearity.sp benches/linearity.sp
	cmp build/generated/benches/model_noise.sp benches/model_noise.sp
	cmp build/generated/benches/model_step.sp benches/model_step.sp
	cmp build/generated/tests/cases/static_restart.sp tests/cases/static_restart.sp
	cmp build/generated/tests/cases/powerdown_flipped.sp tests/cases/powerdown_flipped.sp
	for name in wakeup_short wakeup_long wakeup_no_cpin wakeup_large_cpin; do \
	  cmp build/generated/tests/cases/$$name.sp tests/cases/$$name.sp || exit 1; done
	$(PYTHON) design/baseline/long_netlists.py build/generated/baseline
	for name in thinstep_array_long thinstep_bias_long thinstep_core_long; do \
	  cmp build/generated/baseline/$$name.sp design/baseline/$$name.sp || exit 1; done
	$(PYTHON) benches/baseline_decks.py build/generated/benches
	for name in baseline_unit_mc baseline_wakeup baseline_units; do \
	  cmp build/generated/benches/$$name.sp benches/$$name.sp || exit 1; done

# LAYOUT
BLOCKS = array bias switches drivers
layout: $(STAMP)
	for block in $(BLOCKS); do $(PYTHON) layout/$$block.py || exit 1; done

# EXTRACTION
# Magic's netlist of each drawn block from its own configuration, then with shorted dummies dropped and
# parallel fingers merged, which is what the whole DAC simulates.
extracted: layout
	for block in $(BLOCKS); do \
	  signoff extract signoff/thinstep_$$block.toml thinstep_$$block || exit 1; \
	  $(PYTHON) -m thinstep.extracted build/extracted/thinstep_$$block.spice build/extracted/thinstep_$$block.reduced.spice || exit 1; \
	done

# SIMULATION
# The benches run one after the other, shortest first; the ramp prints nothing until it ends.
sim: setup
	@echo "step: full-scale step, codes 0 to 255 and back; about 1.5 minutes on one core"
	$(SIM) step --corner $(call corner_name,$(CORNER))
	@echo "wakeup: release from a 300 ns power-down to 0.5 LSB of full scale; about 2.5 minutes on one core"
	$(SIM) wakeup --corner $(call corner_name,$(CORNER))
	@echo "ramp: codes 0 to 255 at 50 MS/s through the logic; about 12 minutes on one core"
	$(SIM) ramp --corner $(call corner_name,$(CORNER))

mc: setup
	$(SIM) linearity --samples $(SEEDS) --corner $(call corner_name,$(CORNERS))

# The linearity bench at one corner without mismatch: the sweep, the block runs and the model.
model: setup
	$(SIM) linearity --samples 0 --corner $(call corner_name,$(CORNER))
	$(PYTHON) -m thinstep.model --plot build/signoff/thinstep.sim.linearity/spec/linearity/$(call corner_name,$(CORNER)) build/model

# SOURCE names where build/signoff/thinstep was made, for example SOURCE="clean-clone CI of commit abc1234".
datasheet:
	$(PYTHON) -m thinstep.datasheet $(if $(SOURCE),--source "$(SOURCE)")

unit-mc: setup
	$(SIM) unit_mc --samples 2 --corner $(CORNERS)

bias: setup
	$(SIM) bias --corner $(CORNERS)

case-restart: setup
	$(SIM) linearity static_restart --samples 0 --corner typ

case-flipped: setup
	$(SIM) powerdown powerdown_flipped --corner fast_hot

wakeup-cases: setup
	$(SIM) wakeup wakeup_short wakeup_long wakeup_no_cpin wakeup_large_cpin --corner $(CORNERS)

# An operating point a draw, within 0.2 uA of the linearity bench at nominal.
full-scale-draws: setup
	signoff sim benches/full_scale.toml -j $(JOBS) full_scale_op --samples 20 --corner $(CORNERS)

bias-crossing: setup
	$(SIM) bias --corner fast_hot --at vdd=1.08 --at vddd=1.08

# Both arrays are compared as schematics.
baseline: setup
	$(SIM) wakeup baseline_wakeup baseline_units --schematic --corner typ
	$(SIM) unit_mc baseline_unit_mc --schematic --samples 2 --corner slow_cold

CROSSINGS = fast_hot_low,slow_fast_passives,fast_slow_passives,analog_low,analog_high
crossings: setup
	signoff sim benches/crossings.toml -j $(JOBS) bias step wakeup linearity --samples 0 --corner $(CROSSINGS)
	signoff sim benches/crossings.toml -j $(JOBS) unit_mc --samples 2 --corner $(CROSSINGS)

# TESTS AND SIGN-OFF
test: setup check-generated
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

clean:
	rm -rf build
