# ==============================================================================
# Makefile    Stirail simulation, tests and sign-off
# ==============================================================================

CONFIG  := signoff/stirail.toml
BENCHES := ac loop enable offset supply powerdown gm function startup
CORNERS := tt ss_cold ff_hot
PYTHON  ?= python3

BENCH   ?= function
CORNER  ?= tt

.PHONY: sim test unit signoff bench crossings rules clean

# ------------------------------------------------------------------------------
# Main job
# ------------------------------------------------------------------------------

sim:
	signoff sim $(CONFIG) function --corner tt --out build/sim

# ------------------------------------------------------------------------------
# CI
# ------------------------------------------------------------------------------

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# The verdict line decides: SIGNOFF OPEN leaves exit 0, FAIL and ERROR do not.
signoff:
	@signoff run $(CONFIG); status=$$?; \
	    echo "signoff/pending:"; cat signoff/pending; exit $$status

# ------------------------------------------------------------------------------
# One bench at one corner
# ------------------------------------------------------------------------------

bench:
	@if ! echo " $(BENCHES) " | grep -q " $(BENCH) "; then \
	    echo "Error: unknown bench '$(BENCH)'; benches are: $(BENCHES)"; exit 2; fi
	@if ! echo " $(CORNERS) " | grep -q " $(CORNER) "; then \
	    echo "Error: unknown corner '$(CORNER)'; corners are: $(CORNERS)"; exit 2; fi
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/bench/$(BENCH)

# ------------------------------------------------------------------------------
# Crossings, outside CI
# ------------------------------------------------------------------------------

# Each line is a corner with its temperature or supply moved to the other end
# of the specification's ranges. Results go to build/crossings/NAME.
crossings:
	signoff sim $(CONFIG) ac loop enable function startup --corner ss_cold --at temp=85 --out build/crossings/slow_hot
	signoff sim $(CONFIG) ac loop enable function startup --corner ff_hot --at temp=-40 --at vdd=3.0 --out build/crossings/fast_cold_low
	signoff sim $(CONFIG) ac loop enable function startup --corner ff_hot --at vdd=3.0 --out build/crossings/fast_hot_low
	signoff sim $(CONFIG) ac loop enable function startup --corner ss_cold --at vdd=3.6 --out build/crossings/slow_cold_high

# ------------------------------------------------------------------------------
# Latch-up and wide-metal spacing on the drawn core
# ------------------------------------------------------------------------------

rules:
	$(PYTHON) layout/rules.py build/gds/stirail_core.gds

clean:
	rm -rf build
