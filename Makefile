PYTHON ?= .venv/bin/python
JOBS ?= $(shell nproc)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv channel tables test signoff check lane results crossed clean

all: channel

venv: .venv/.done
.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

channel: build/channel/channel.sp
build/channel/channel.sp: koltap/channel.py | venv
	$(PYTHON) -m koltap.channel --out build/channel --plot doc/plots/channel_loss.png

tables: | venv
	PATH="$(CURDIR)/.venv/bin:$$PATH" signoff sim tables/sizing.toml sizing

test: all | venv
	$(PYTHON) -m pytest -q tests

signoff: all | venv
	@for config in $(CONFIGS); do \
	  PATH="$(CURDIR)/.venv/bin:$$PATH" signoff run $$config -j $(JOBS) || exit 1; \
	done

check: test signoff
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

lane: all | venv
	PATH="$(CURDIR)/.venv/bin:$$PATH" signoff sim signoff/koltap.toml lane --corner tt

# Run after a whole signoff run of signoff/koltap.toml, from the same commit
results: | venv
	$(PYTHON) -m koltap.results --report build/signoff/koltap/report.json --out doc/results.rst

clean:
	rm -rf build spec
