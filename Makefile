PYTHON := build/venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

.PHONY: venv sim test pytest signoff pending crossings clean

venv: build/venv/.done

build/venv/.done: requirements.txt
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

sim: venv
	signoff sim signoff/lunmix.toml conv --corner tt

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@for config in $(filter-out $(LIMITS),$(CONFIGS)); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# once outside CI: each block's shortest bench at the crossings, written to doc/crossings.rst
crossings: venv
	$(PYTHON) crossings/crossings.py -j 3

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
