# SWEEPS
# Out of sign-off for CPU time; the block notes carry their figures.
SWEEP_CONFIG ?= benches/sweeps.toml
SWEEP_CORNER ?= typical
.PHONY: mmd-fmax pfd-win cp-offset
mmd-fmax:
	signoff sim $(SWEEP_CONFIG) mmd_fmax --corner $(SWEEP_CORNER)

pfd-win:
	signoff sim $(SWEEP_CONFIG) pfd_win --corner $(SWEEP_CORNER)

# cp_offset is a bench of the main configuration; this runs it alone at one corner.
cp-offset:
	signoff sim signoff/rushquadspread.toml cp_offset --corner $(SWEEP_CORNER)
