# cgm_bias -- make targets
#   make sim     the macro at typical: four output currents and the supply current (function bench)
#   make layout  the drawn blocks: build/layout/NAME.gds from layout/NAME.tcl (Magic) for each block
#                in DRAWN (make layout-NAME builds one), then the macro (make layout-cgm_bias):
#                build/layout/cgm_bias.gds from layout/cgm_bias.tcl, its LEF build/lef/cgm_bias.lef,
#                and the device-only copy of the top for the macro's LVS,
#                build/layout/cgm_bias_lvs.spice
#   make lef     the committed LEF lef/cgm_bias.lef, copied from the one make layout built
#   make wire-loads  outside CI: the top's share of the capacitance of each net between the blocks,
#                from the whole macro's extraction less the blocks' own (cgmbias/wireload.py)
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

.PHONY: sim test pytest signoff pending layout layout-cgm_bias lef wire-loads layout-png plots crossings model-records

sim:
	signoff sim signoff/cgm_bias.toml function --corner tt
	@echo "== the four outputs and the supply current (schematic, tt, 27 C, 3.3 V, code 32):"
	@grep -E '^(iout_ua|idd_ua) = ' build/signoff/cgm_bias.sim.function/spec/function/tt/command.log

test: layout pytest signoff pending

# the drawn blocks, each from its own script layout/NAME.tcl into build/layout/NAME.gds; each GDS is
# rebuilt every time (about a second each); a Magic error leaves no GDS, so the target fails
DRAWN   := out_core bm_core trim_dac startup pgood
layout: $(addprefix layout-,$(DRAWN)) layout-cgm_bias

# the macro places the blocks' GDS; a cell name drawn in two blocks makes Magic warn that it
# 'already existed', and the build stops there
layout-cgm_bias: $(addprefix layout-,$(DRAWN)) build/layout/cgm_bias_lvs.spice
	@mkdir -p build/layout build/lef
	@rm -f build/layout/cgm_bias.gds build/lef/cgm_bias.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cgm_bias.tcl </dev/null >build/layout/cgm_bias.log 2>&1 || true
	@tail -1 build/layout/cgm_bias.log
	@! grep -n 'already existed' build/layout/cgm_bias.log >&2 || { echo "make layout: a cell name is drawn in two blocks" >&2; exit 1; }
	@test -s build/layout/cgm_bias.gds || { echo "make layout: no GDS; see build/layout/cgm_bias.log" >&2; exit 1; }
	@test -s build/lef/cgm_bias.lef || { echo "make layout: no LEF; see build/layout/cgm_bias.log" >&2; exit 1; }

# the top's schematic without its wire loads (LVS refuses ideal capacitors): the marked
# section goes, and no capacitor may be left
build/layout/cgm_bias_lvs.spice: netlist/cgm_bias.spice
	@mkdir -p build/layout
	@grep -q '^\* --- wire loads' $< || { echo "$<: no marked wire-load section" >&2; exit 1; }
	sed '/^\* --- wire loads/,/^\.ends/{/^\.ends/!d}' $< >$@.tmp
	@! grep -n '^[Cc]' $@.tmp >&2 || { echo "$@: a capacitor is left" >&2; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@

lef: layout-cgm_bias
	cp build/lef/cgm_bias.lef lef/cgm_bias.lef

layout-%:
	@mkdir -p build/layout
	@rm -f build/layout/$*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1 || true
	@tail -1 build/layout/$*.log
	@test -s build/layout/$*.gds || { echo "make layout: no GDS; see build/layout/$*.log" >&2; exit 1; }

# the layout pictures, doc/NAME_layout.png, one for each drawn block and the macro (generated from
# its GDS)
layout-png: layout
	@for b in $(DRAWN) cgm_bias; do echo "$(KLAYOUT_PY) layout/plot_layout.py build/layout/$$b.gds doc/$${b}_layout.png"; \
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

# outside CI: the top's share of each net between the blocks (the whole macro extracted flat less
# the blocks' own extractions), for the marked wire-load section of netlist/cgm_bias.spice
wire-loads: layout
	signoff extract signoff/cgm_bias_macro.toml cgm_bias
	signoff extract signoff/cgm_bias.toml $(DRAWN)
	$(PY) -m cgmbias.wireload build/extracted/cgm_bias.spice $(foreach b,$(DRAWN),$(b)=build/extracted/$(b).spice)
