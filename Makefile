# ==============================================================================
# Makefile    Stirail simulation, tests and sign-off
# ==============================================================================

CONFIG   := signoff/stirail.toml
LEAVES   := stirail_rnet stirail_bias stirail_core stirail_out stirail_en
LEAF_CFG := $(LEAVES:%=signoff/%.toml)
MACRO    := signoff/stirail_top.toml
CROSSING := benches/crossings.toml
RECORDS  := benches/records.toml
GDS      := $(LEAVES:%=build/gds/%.gds) build/gds/stirail.gds
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
BENCHES  := ac loop enable enable_cm0 enable_vdd offset supply powerdown backpower gm function startup reject cmstep
CORNERS  := tt ss_cold ff_hot
PORTS    := VDD VSS INP INN REF OUT EN
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk

BENCH    ?= function
CORNER   ?= tt

.PHONY: sim test unit layout rules lef signoff bench crossings noise records record-model record-bandwidth \
        record-offset record-settling record-driver record-reject record-rejection-sweep record-cmstep \
        record-macro offset-long picture clean

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

sim: layout
	signoff sim $(CONFIG) function --corner tt --out build/sim

# ------------------------------------------------------------------------------
# CI
# ------------------------------------------------------------------------------

test: unit layout rules signoff

unit:
	$(PYTHON) -m pytest -q tests

# klayout ends with status 0 on some script errors, so each GDS is checked too.
# The kit's PCells write a preprocessed module under a fixed name in the temp
# folder, so two layouts built at once (the faults' copies) need one each.
layout:
	@mkdir -p build/gds build/tmp
	@rm -f $(GDS)
	@for leaf in $(LEAVES); do \
	    echo "layout/$$leaf.py"; \
	    TMPDIR=$(CURDIR)/build/tmp $(KLAYOUT) -r layout/$$leaf.py -rd out=build/gds/$$leaf.gds || exit 1; \
	    test -s build/gds/$$leaf.gds || { echo "Error: layout/$$leaf.py wrote no build/gds/$$leaf.gds"; exit 1; }; \
	done
	@echo "layout/stirail.py"
	@$(KLAYOUT) -r layout/stirail.py -rd gds=build/gds -rd out=build/gds/stirail.gds
	@test -s build/gds/stirail.gds || { echo "Error: layout/stirail.py wrote no build/gds/stirail.gds"; exit 1; }

rules: layout
	@status=0; for gds in $(GDS); do echo "$$gds"; $(PYTHON) layout/rules.py $$gds || status=1; done; exit $$status

# The macro's abstract, generated from its GDS and committed with the generator.
lef: layout
	@mkdir -p lef
	$(PYTHON) layout/lef.py build/gds/stirail.gds stirail --ports $(PORTS) -o lef/stirail.lef

# The verdict line decides: SIGNOFF OPEN leaves exit 0, FAIL and ERROR do not.
# Each drawn leaf signs off alone first, then the channel with every leaf
# extracted, then the whole macro as one extracted layout.
signoff: layout
	@status=0; \
	    for config in $(LEAF_CFG) $(CONFIG) $(MACRO); do \
	        start=$$(date +%s); signoff run $$config || status=$$?; \
	        echo "$$config: $$(( $$(date +%s) - start )) s of wall time"; \
	    done; \
	    echo "signoff/pending:"; cat signoff/pending; exit $$status

# ------------------------------------------------------------------------------
# One bench at one corner
# ------------------------------------------------------------------------------

bench: layout
	@if ! echo " $(BENCHES) " | grep -q " $(BENCH) "; then \
	    echo "Error: unknown bench '$(BENCH)'; benches are: $(BENCHES)"; exit 2; fi
	@if ! echo " $(CORNERS) " | grep -q " $(CORNER) "; then \
	    echo "Error: unknown corner '$(CORNER)'; corners are: $(CORNERS)"; exit 2; fi
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/bench/$(BENCH)

# ------------------------------------------------------------------------------
# Crossings, outside CI
# ------------------------------------------------------------------------------

# Each line is a corner with its temperature or supply moved to the other end
# of the specification's ranges. The last two sweep the corners of
# benches/crossings.toml, passives against transistors and the skewed
# processes, over both ends of both ranges. Results go to build/crossings/NAME.
# A line that misses a row is recorded, so make goes on to the next.
crossings: layout
	-signoff sim $(CONFIG) ac loop enable enable_cm0 enable_vdd function startup --corner ss_cold --at temp=85 --out build/crossings/slow_hot
	-signoff sim $(CONFIG) ac loop enable enable_cm0 enable_vdd function startup --corner ff_hot --at temp=-40 --at vdd=3.0 --out build/crossings/fast_cold_low
	-signoff sim $(CONFIG) ac loop enable enable_cm0 enable_vdd function startup --corner ff_hot --at vdd=3.0 --out build/crossings/fast_hot_low
	-signoff sim $(CONFIG) ac loop enable enable_cm0 enable_vdd function startup --corner ss_cold --at vdd=3.6 --out build/crossings/slow_cold_high
	-signoff sim $(CROSSING) ac loop enable enable_cm0 enable_vdd function startup --corner ss_bcs,ff_wcs --at vdd=3.0,3.6 --at temp=-40,85 --out build/crossings/passives
	-signoff sim $(CROSSING) ac loop enable enable_cm0 enable_vdd function startup --corner sf,fs --at vdd=3.0,3.6 --at temp=-40,85 --out build/crossings/skewed

# ------------------------------------------------------------------------------
# Records, outside CI
# ------------------------------------------------------------------------------

# Noise of the channel at tt on the schematic, and the check that the kit's
# rsil and rppd make thermal noise in .noise. The schematic needs no GDS.
noise:
	signoff sim $(RECORDS) resistor_noise --corner tt --schematic --out build/records/resistor_noise
	signoff sim $(RECORDS) noise --corner tt --schematic --out build/records/noise

# The channel model against the transistors. record-model runs the model
# bench at the three corners, and the other records read its parameters, so
# it must run first (make runs the list in order). The offset record takes
# the core's devices from the schematic and 30 mismatch samples from the CI
# offset bench. The settling record re-enables four copies after 1 to 30 us
# off. Results go to build/records.
records: record-model record-bandwidth record-offset record-settling record-driver

record-model: layout
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot -j 3 --out build/records/model

record-bandwidth:
	$(PYTHON) model/records.py bandwidth

record-offset: layout
	signoff sim $(RECORDS) core_devices --corner tt --schematic --out build/records/core_devices
	signoff sim $(CONFIG) offset --corner tt --samples 30 -j 3 --out build/records/offset
	$(PYTHON) model/records.py offset

record-settling: layout
	signoff sim $(RECORDS) enable_repeat --corner tt --out build/records/enable_repeat
	$(PYTHON) model/records.py settling

# The driver's least current at OUT = 2.7 V, on the schematic.
record-driver:
	signoff sim $(RECORDS) driver --corner tt,ss_cold,ff_hot --schematic -j 3 --out build/records/driver

# The channel's CMRR with the rsil ratio mismatch: 30 mismatch samples of the
# reject bench at tt, against the model's typical and 3-sigma figures. The
# row that draws the samples is in benches/records.toml. Results go to
# build/records.
record-reject: layout
	signoff sim $(RECORDS) reject --corner tt --samples 30 -j 2 --out build/records/reject
	$(PYTHON) model/records.py reject

# The op-amp's CMRR and the channel's PSRR from 10 Hz to 10 MHz, ten points a
# decade, at tt on the five extracted leaves (the reject bench's circuit).
record-rejection-sweep: layout
	signoff sim $(RECORDS) reject_sweep --corner tt --out build/records/reject_sweep

# The common-mode step bench at tt, kept for the datasheet's waveform.
record-cmstep: layout
	signoff sim $(CONFIG) cmstep --corner tt --out build/records/cmstep

# Offset over 200 mismatch samples on the extracted core at tt and ff_hot,
# each corner in its own run folder, then each sigma with its one-sided 90%
# upper bound. The two corners may run as make jobs (make -j 2); OFFSET_JOBS
# sets the cores of each. Results go to build/records/offset_long_CORNER.
OFFSET_LONG    := tt ff_hot
OFFSET_SAMPLES ?= 200
OFFSET_JOBS    ?= 1

offset-long: $(OFFSET_LONG:%=offset-long-%)
	$(PYTHON) benches/measure/offset_long.py $(foreach corner,$(OFFSET_LONG),$(corner)=build/records/offset_long_$(corner))

offset-long-%: layout
	signoff sim $(CONFIG) offset --corner $* --samples $(OFFSET_SAMPLES) -j $(OFFSET_JOBS) \
	    --out build/records/offset_long_$*

# The ac and enable benches on the whole extracted macro and on the five
# leaves extracted apart, at the three corners. Results go to
# build/records/macro and build/records/leaves.
RECORD_BENCHES := ac enable enable_cm0 enable_vdd

record-macro: layout
	signoff sim benches/macro.toml $(RECORD_BENCHES) --corner tt,ss_cold,ff_hot -j 3 --out build/records/macro
	signoff sim $(CONFIG) $(RECORD_BENCHES) --corner tt,ss_cold,ff_hot -j 3 --out build/records/leaves

# The datasheet's picture of the macro.
picture: layout
	$(PYTHON) doc/layout_picture.py doc/layout.png build/gds/stirail.gds

clean:
	rm -rf build
