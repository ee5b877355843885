# cgm_bias -- make targets
#   make sim     the macro at typical: four output currents and the supply current (function bench)
#   make layout  the drawn blocks: build/layout/NAME.gds from layout/NAME.tcl (Magic) for each block
#                in DRAWN; make layout-NAME builds one
#   make layout-png  doc/NAME_layout.png from each GDS (KLayout's Python module; not in CI)
#   make test    what CI runs: the layout, pytest, then signoff run whole on each configuration,
#                then the pending list
#   make model-records  outside CI: the model bench at tt, slow and fast, then the model's records
#                (current against temperature at every code, checked against the transistors at a
#                few points) into doc/model_records.md and doc/plots/iout_temp.png
#   make plots   outside CI: the datasheet's main curves as small PNGs in doc/plots/ and their index
#                doc/plots/README.md (benches/plots.py), from benches it runs through signoff sim
#                on the drawn core (about a minute, 3 simulations at a time)
#   make crossings  outside CI: signoff run whole on signoff/crossings/crossings.toml (each block's
#                shortest bench at the crossings; a few minutes on 4 cores), then doc/crossings.md
#                from what it left (benches/crossings_record.py); the record is written whatever
#                the verdict, and the target fails as the run did
PY      ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PY ?= $(PYTHON_EXE)
CROSSINGS := signoff/crossings/crossings.toml
CROSSINGS_JOBS ?= 4

.PHONY: sim test pytest signoff pending layout layout-png plots crossings model-records $(addprefix layout-,$(DRAWN))

sim:
	signoff sim signoff/cgm_bias.toml function --corner tt
	@echo "== the four outputs and the supply current (schematic, tt, 27 C, 3.3 V, code 32):"
	@grep -E '^(iout_ua|idd_ua) = ' build/signoff/cgm_bias.sim.function/spec/function/tt/command.log

test: layout pytest signoff pending

# the drawn blocks, each from its own script layout/NAME.tcl into build/layout/NAME.gds; each GDS is
# rebuilt every time (about a second each); a Magic error leaves no GDS, so the target fails
DRAWN   := out_core bm_core trim_dac startup pgood
layout: $(addprefix layout-,$(DRAWN))

layout-%:
	@mkdir -p build/layout
	@rm -f build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1 || true
	@tail -1 build/layout/$*.log
	@test -s build/layout/$*.gds || { echo "make layout: no GDS; see build/layout/$*.log" >&2; exit 1; }

# the layout pictures, doc/NAME_layout.png, one for each drawn block (generated from its GDS)
layout-png: layout
	@for b in $(DRAWN); do echo "$(KLAYOUT_PY) layout/plot_layout.py build/layout/$$b.gds doc/$${b}_layout.png"; \
	  $(KLAYOUT_PY) layout/plot_layout.py build/layout/$$b.gds doc/$${b}_layout.png || exit 1; done

# the benches run on the drawn core extracted, as the sign-off runs them, so the GDS comes first
plots: layout
	$(PY) benches/plots.py

pytest:
	$(PY) -m pytest -q -p no:cacheprovider tests

signoff:
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

pending:
	@echo "== signoff/pending (what is not met or not built yet)"
	@cat signoff/pending

# the stamp (commit, changed files, command, time) is taken before the run, the record after it
crossings:
	$(PY) benches/crossings_record.py stamp --command "signoff run -j $(CROSSINGS_JOBS) $(CROSSINGS)"
	signoff run -j $(CROSSINGS_JOBS) $(CROSSINGS); status=$$?; \
	$(PY) benches/crossings_record.py write || exit 1; exit $$status

MODEL_SIM := build/model-records/sim
model-records: layout
	signoff sim -j 3 --out $(MODEL_SIM) --corner tt,slow,fast signoff/cgm_bias.toml model
	$(PY) benches/model_records.py $(MODEL_SIM)/spec/model/tt $(MODEL_SIM)/spec/model/slow $(MODEL_SIM)/spec/model/fast
