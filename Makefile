# cgm_bias -- make targets
#   make sim     the macro at typical: four output currents and the supply current (function bench)
#   make test    what CI runs: pytest, then signoff run whole on each configuration, then the
#                pending list
PY      ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff pending

sim:
	signoff sim signoff/cgm_bias.toml function --corner tt
	@echo "== the four outputs and the supply current (schematic, tt, 27 C, 3.3 V, code 32):"
	@grep -E '^(iout_ua|idd_ua) = ' build/signoff/cgm_bias.sim.function/spec/function/tt/command.log

test: pytest signoff pending

pytest:
	$(PY) -m pytest -q -p no:cacheprovider tests

signoff:
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

pending:
	@echo "== signoff/pending (what is not met or not built yet)"
	@cat signoff/pending
