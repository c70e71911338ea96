# birail-rom-primitives

KITS := sky130 sg13g2
PYTHON := .venv/bin/python
RUN := PYTHONPATH=src PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(PYTHON)

.PHONY: all setup cells extracted test pytest signoff link-bench clean

all: cells

setup: .venv/ready

.venv/ready: requirements.txt
	python3.11 -m venv .venv
	.venv/bin/pip install --quiet --requirement requirements.txt
	touch $@

cells: setup
	for kit in $(KITS); do $(RUN) -m birail.build --kit $$kit --out build/$$kit || exit 1; done

extracted: cells
	for kit in $(KITS); do \
	  signoff extract signoff/crrom_$$kit.toml -j 1 --to build/$$kit/extracted --out build/extract/$$kit \
	    > build/extract_$$kit.txt 2>&1 || { cat build/extract_$$kit.txt; exit 1; }; \
	done

pytest: extracted
	$(RUN) -m pytest -v tests

signoff: cells
	status=0; \
	for kit in $(KITS); do \
	  signoff run signoff/crrom_$$kit.toml > build/signoff_$$kit.txt 2>&1 || status=1; \
	  cat build/signoff_$$kit.txt; \
	done; \
	exit $$status

test: pytest signoff

link-bench: cells
	@mkdir -p build/link
	@# Run each kit, corner and view in its own folder, one core each
	@for kit in $(KITS); do for corner in tt ss_cold; do for view in schematic extracted; do \
		run=$$kit-$$corner-$$view; \
		flag=$$(test $$view = schematic && echo --schematic); \
		echo "link bench: $$kit $$corner $$view"; \
		signoff sim signoff/crrom_$$kit.toml link --corner $$corner $$flag -j 1 --out build/link/runs/$$run \
			> build/link/$$run.log || { cat build/link/$$run.log; exit 1; }; \
		sed -n 's/^link [^:]*: //p' build/link/$$run.log | tr ',' '\n' \
			| awk -F= '$$2 ~ /^[-+0-9.e]+$$/ { gsub(/ /, "", $$1); print $$1 " = " $$2 }' > build/link/$$run.txt; \
		test "$$(wc -l < build/link/$$run.txt)" -eq 2 \
			|| { cat build/link/$$run.log; echo "link bench: $$run gave no settling time"; exit 1; }; \
		sed 's/^/  /' build/link/$$run.txt; \
	done; done; done

clean:
	rm -rf build
