PYTHON ?= .venv/bin/python
JOBS ?= $(shell nproc)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv channel layout tables test signoff check lane drift logic results plots crossed clean

all: channel layout

venv: .venv/.done
.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

channel: build/channel/channel.sp build/channel/ladder.sp
build/channel/channel.sp build/channel/ladder.sp &: koltap/channel.py | venv
	$(PYTHON) -m koltap.channel --out build/channel --plot doc/plots/channel_loss.png

layout: build/layout/delay_section.gds
build/layout/delay_section.gds: layout/delay_section.py | venv
	@mkdir -p $(@D)
	$(PYTHON) layout/delay_section.py $@

tables: | venv
	PATH="$(CURDIR)/.venv/bin:$$PATH" signoff sim tables/sizing.toml sizing

test: all | venv
	$(PYTHON) -m pytest -q tests

signoff: all | venv
	@for config in $(CONFIGS); do \
	  PATH="$(CURDIR)/.venv/bin:$$PATH" signoff run $$config -j $(JOBS) || exit 1; \
	done

# The Python tests run beside the whole signoff run, each target's output kept together
check: all | venv
	@$(MAKE) --no-print-directory --output-sync=target -j2 test signoff
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

lane: all | venv
	PATH="$(CURDIR)/.venv/bin:$$PATH" signoff sim signoff/koltap.toml lane --corner tt

# The sampling instant against temperature, outside CI. The bench sets both ends of the temperature range
# itself, so one corner of each process is enough. The datasheet's drift table is written from the runs,
# failed ones too.
DRIFT_CORNERS ?= tt,ss_cold,ff_cold
drift: all | venv
	-PATH="$(CURDIR)/.venv/bin:$$PATH" signoff sim tests/drift/koltap_drift.toml drift --corner $(DRIFT_CORNERS) -j 3 \
	  --out build/drift > build/drift.txt 2>&1
	$(PYTHON) -m koltap.drift record build/drift --corners $(DRIFT_CORNERS) --out doc/drift.rst

# The logic's cocotb bench on the model's tables, outside signoff
logic: | venv
	$(PYTHON) -m koltap.logic

# Run after a whole signoff run of signoff/koltap.toml, from the same commit
results: | venv
	$(PYTHON) -m koltap.results --report build/signoff/koltap/report.json --out doc/results.rst

# The model's statistical eye and bathtub, and the logic's training trace on the model, at ss_cold from the same whole run,
# and the drawn section through the Python that has KLayout's module, named by PYTHON_EXE
plots: layout | venv
	$(PYTHON) -m koltap.model_plots build/signoff/koltap/spec/model/ss_cold/blocks.json doc/plots model_ss_cold_
	$(PYTHON) -m koltap.training_plot build/signoff/koltap/spec/model/ss_cold/logic/trace.json doc/plots/training_ss_cold.png --bit 0
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with the klayout module" >&2; exit 1; }
	$(PYTHON_EXE) layout/plot.py build/layout/delay_section.gds doc/plots/layout_delay_section.png

# Crossed corners, outside CI. Each bench runs once a corner, and every run is kept even when one fails.
CROSSED_BENCHES ?= vref slicer sampler_res serialiser zq_range impedance swing_ref_dc
CROSSED_CORNERS ?= ss_cold_high ff_hot_low ss_hot_lowrc ff_cold_highrc
CROSSED_FLAGS ?=
crossed: all | venv
	@mkdir -p build/crossed; failed=0; \
	for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  PATH="$(CURDIR)/.venv/bin:$$PATH" signoff sim tests/crossed/koltap_crossed.toml $$bench --corner $$corner -j 1 $(CROSSED_FLAGS) \
	    --out build/crossed/$$bench.$$corner > build/crossed/$$bench.$$corner.txt 2>&1 || failed=1; \
	  grep -h '^row ' build/crossed/$$bench.$$corner.txt || echo "$$bench $$corner: no row judged"; \
	done; done; exit $$failed

clean:
	rm -rf build spec
