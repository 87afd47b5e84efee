# OSTIC: calibrated NLDM models of the sky130_fd_sc_hd lpflow cells

CORNER ?= tt_025C_1v80
OSTIC := bin/ostic

.PHONY: validate-only paths-only corners-only other-corner-only signoff-only lib validate validate-all proof paths report unit signoff test bench study grid-study bend sensitivity corners other-corner corners-report clean

lib:
	$(OSTIC) lib -corner $(CORNER)

validate: lib
	@$(MAKE) --no-print-directory validate-only

# release run over every grid point and interval midpoint; not part of CI
validate-all: lib
	$(OSTIC) validate -all -corner $(CORNER)

# the proof set, scored for no design choice; not part of CI
proof: lib
	$(OSTIC) validate -proof -corner $(CORNER)

# the design of tests/cases mapped, timed in OpenSTA and played back in ngspice
paths: lib
	@$(MAKE) --no-print-directory paths-only

report:
	$(OSTIC) report -corner $(CORNER)

unit:
	tclsh tests/all.tcl

# the predicted corners of signoff/ostic.limits.toml, each validated on its own fixed sample
corners: lib
	@$(MAKE) --no-print-directory corners-only

other-corner: corners
	@$(MAKE) --no-print-directory other-corner-only

signoff: lib corners
	@$(MAKE) --no-print-directory signoff-only

# each stage of make test with its wall time, for CI's log
stage = @start=$$(date +%s); $(MAKE) --no-print-directory $(1) || exit 1; \
	echo "make test: stage $(1) took $$(( $$(date +%s) - start )) s"

test:
	$(call stage,unit)
	$(call stage,lib)
	$(call stage,validate-only)
	$(call stage,paths-only)
	$(call stage,corners-only)
	$(call stage,other-corner-only)
	$(call stage,signoff-only)

# the stages of make test without their prerequisites, which make test has run before each
validate-only:
	$(OSTIC) validate -corner $(CORNER)

paths-only:
	$(OSTIC) paths -corner $(CORNER)

corners-only:
	corners=$$($(OSTIC) predicted) || exit 1; \
	for corner in $$corners; do \
		$(OSTIC) lib -corner $$corner && $(OSTIC) validate -corner $$corner || exit 1; \
	done

# a corner outside the specification, with no pending rows of its own (bin/ostic other)
other-corner-only:
	corner=$$($(OSTIC) other) || exit 1; \
	$(OSTIC) lib -corner $$corner && $(OSTIC) validate -corner $$corner

signoff-only:
	signoff run signoff/ostic.toml

# the predicted corners against their fixed samples, with k-factors and the baseline
corners-report:
	$(OSTIC) corners

# calibration against direct full tables, both from cold caches of their own; not part of test
bench:
	$(OSTIC) bench -corner $(CORNER)

# calibration designs scored against the last validate and validate-all runs; not part of test
study:
	$(OSTIC) study -corner $(CORNER)

# calibration grid designs against test corners, and column sharing on the predicted corners'
# release runs; not part of test
grid-study:
	$(OSTIC) study -grid

# where the SLEEP to X rising slew of isobufsrc bends, against the input ramp's end; not part of test
bend:
	$(OSTIC) bend -corner $(CORNER)

# steps 6 and 7 on the reference inverter over a grid of supply and temperature; not part of test
sensitivity:
	$(OSTIC) sensitivity -corner $(CORNER)

clean:
	rm -rf build
