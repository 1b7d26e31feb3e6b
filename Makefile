# ------------------------------------------------------------------------------
# Makefile   build, typical run and checks of the VCO macro
# ------------------------------------------------------------------------------

SIGNOFF ?= signoff
TCLSH   ?= tclsh
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all typical check test signoff halving clean

all: typical

# ------------------------------------------------------------------------------
# Macro at typical
# ------------------------------------------------------------------------------

typical:
	$(SIGNOFF) sim signoff/vco.toml function --corner tt --out build/typical/function
	$(SIGNOFF) sim signoff/vco.toml power --corner tt --out build/typical/power

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

check: test signoff

test:
	$(TCLSH) tests/run_tests.tcl

signoff:
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Step halving of the function bench
# ------------------------------------------------------------------------------

# The function deck is copied with its step halved to 1.5 ps, and both are run
# at tt. Their tank frequencies must agree to 0.05%.
halving:
	mkdir -p build/halving
	sed -e 's/^\.tran 3p 20n 0 3p/.tran 1.5p 20n 0 1.5p/' \
	    -e 's#^\.include harness\.sp#.include $$ROOT/benches/harness.sp#' \
	    benches/function.sp > build/halving/function_half.sp
	printf '%s\n' 'include = "signoff/vco.toml"' '[[bench]]' 'name = "function_half"' \
	    'deck = "build/halving/function_half.sp"' \
	    'post = "tclsh tools/measure.tcl tone function.dat -from 5n"' > build/halving/halving.toml
	$(SIGNOFF) sim signoff/vco.toml function --corner tt --out build/halving/full
	$(SIGNOFF) sim build/halving/halving.toml function_half --corner tt --out build/halving/half

clean:
	rm -rf build
