# birail-rom-primitives

KITS := sky130 sg13g2
PYTHON := .venv/bin/python
RUN := PYTHONPATH=src $(PYTHON)

.PHONY: all setup cells test pytest signoff link-bench clean

all: cells

setup: .venv/ready

.venv/ready: requirements.txt
	python3.11 -m venv .venv
	.venv/bin/pip install --quiet --requirement requirements.txt
	touch $@

cells: setup
	for kit in $(KITS); do $(RUN) -m birail.build --kit $$kit --out build/$$kit || exit 1; done

pytest: cells
	$(RUN) -m pytest -q tests

signoff: cells
	status=0; \
	for kit in $(KITS); do \
	  signoff run signoff/crrom_$$kit.toml > build/signoff_$$kit.txt 2>&1 || status=1; \
	  cat build/signoff_$$kit.txt; \
	done; \
	exit $$status

test: pytest signoff

link-bench: cells

clean:
	rm -rf build
