# SWEEPS
# Out of sign-off for CPU time; the block notes carry their figures.
SWEEP_CONFIG ?= benches/sweeps.toml
SWEEP_CORNER ?= typical
.PHONY: mmd-fmax pfd-win cp-offset qvco-drift
mmd-fmax:
	signoff sim $(SWEEP_CONFIG) mmd_fmax --corner $(SWEEP_CORNER)

pfd-win:
	signoff sim $(SWEEP_CONFIG) pfd_win --corner $(SWEEP_CORNER)

cp-offset:
	signoff sim $(SWEEP_CONFIG) cp_offset --corner $(SWEEP_CORNER)

qvco-drift: $(BUILD)/bin/rqs_meas
	signoff sim $(SWEEP_CONFIG) qvco_drift --corner $(SWEEP_CORNER)
