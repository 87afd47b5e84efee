# OSTIC: calibrated NLDM models of the sky130_fd_sc_hd lpflow cells

CORNER ?= tt_025C_1v80
OSTIC := bin/ostic

.PHONY: validate-only paths-only corners-only other-corner-only signoff-only lib validate validate-all proof paths report unit signoff test release bench study grid-study bend sensitivity corners other-corner corners-report step-study clean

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

signoff: lib corners other-corner
	@$(MAKE) --no-print-directory signoff-only

# every cell at every corner, judged by signoff/ostic.toml; not part of test
release:
	$(call stage,unit)
	$(call stage,lib)
	$(call stage,validate-only)
	$(call stage,paths-only)
	$(call stage,corners-only)
	$(call stage,other-corner-only)
	$(call stage,signoff-only)

# each stage with its wall time, for CI's log
stage = @start=$$(date +%s); $(MAKE) --no-print-directory $(1) || exit 1; \
	echo "make: stage $(1) took $$(( $$(date +%s) - start )) s"

# CI's sample: every cell at the nominal corner, and the families of bin/ostic sample at the
# other corners, judged by signoff/ci.toml
test:
	@$(OSTIC) sample >/dev/null
	$(call stage,unit)
	$(call stage,lib)
	$(call stage,validate-only)
	$(call stage,paths-only)
	$(call stage,corners-only SAMPLE=1)
	$(call stage,other-corner-only SAMPLE=1)
	$(call stage,signoff-only SIGNOFF=signoff/ci.toml)

# the stages without their prerequisites, which make test and make release run before each
SAMPLE ?=
SIGNOFF ?= signoff/ostic.toml

validate-only:
	$(OSTIC) validate -corner $(CORNER)

paths-only:
	$(OSTIC) paths -corner $(CORNER)

corners-only:
	corners=$$($(OSTIC) predicted) || exit 1; \
	sample=$$($(OSTIC) sample) || exit 1; \
	for corner in $$corners; do \
		if [ -n "$(SAMPLE)" ]; then \
			$(OSTIC) lib -corner $$corner -cells "$$sample" && $(OSTIC) validate -corner $$corner -cells "$$sample" || exit 1; \
		else \
			$(OSTIC) lib -corner $$corner && $(OSTIC) validate -corner $$corner || exit 1; \
		fi; \
	done

# a corner outside the specification, with no pending rows of its own (bin/ostic other)
other-corner-only:
	corner=$$($(OSTIC) other) || exit 1; \
	sample=$$($(OSTIC) sample) || exit 1; \
	if [ -n "$(SAMPLE)" ]; then \
		$(OSTIC) lib -corner $$corner -cells "$$sample" && $(OSTIC) validate -corner $$corner -cells "$$sample"; \
	else \
		$(OSTIC) lib -corner $$corner && $(OSTIC) validate -corner $$corner; \
	fi

signoff-only:
	signoff run $(SIGNOFF)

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

# the time step study (reports/tt.step.md); not part of test
step-study:
	$(OSTIC) study -step

clean:
	rm -rf build
