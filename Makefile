# birail-rom-primitives

KITS := sky130 sg13g2
PYTHON := .venv/bin/python
RUN := PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(PYTHON)

.PHONY: all setup cells extracted test pytest signoff link-bench equalize-bench decision-bench transfer-bench mismatch-study monte-carlo clean

all: cells

setup: .venv/ready

# Install the library in editable mode over the pinned requirements
.venv/ready: requirements.txt pyproject.toml
	python3.11 -m venv .venv
	.venv/bin/pip install --quiet --requirement requirements.txt
	.venv/bin/pip install --quiet --no-deps --no-build-isolation --editable .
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

equalize-bench:
	@mkdir -p build/equalize
	@# Run each kit, corner and view in its own folder, one core each
	@# Take the figures from the measure's own log, since signoff keeps none
	@# from a run whose measure fails it.
	@status=0; \
	for kit in $(KITS); do for corner in tt ss_cold; do for view in schematic extracted; do \
		run=$$kit-$$corner-$$view; \
		flag=$$(test $$view = schematic && echo --schematic); \
		echo "equalize bench: $$kit $$corner $$view"; \
		rm -rf build/equalize/runs/$$run; \
		signoff sim signoff/crrom_$$kit.toml equalize --corner $$corner $$flag -j 1 --out build/equalize/runs/$$run \
			> build/equalize/$$run.log 2>&1; passed=$$?; \
		cat build/equalize/runs/$$run/spec/equalize/*/post.log 2>/dev/null \
			| awk -F' = ' 'NF == 2 && $$2 ~ /^[-+0-9.e]+$$/' > build/equalize/$$run.txt; \
		sed 's/^/  /' build/equalize/$$run.txt; \
		if [ $$passed -ne 0 ] || [ ! -s build/equalize/$$run.txt ]; then \
			cat build/equalize/$$run.log; echo "equalize bench: $$run failed"; status=1; \
		fi; \
	done; done; done; \
	exit $$status

decision-bench:
	@mkdir -p build/decision
	@# Run each kit, latch type, corner and view in its own folder, one core each
	@# Take the figures from the command's own log, since signoff keeps none
	@# from a run whose command fails.
	@status=0; \
	for kit in $(KITS); do for type in nmos pmos; do for corner in tt ss_cold; do for view in schematic extracted; do \
		run=$$kit-$$type-$$corner-$$view; \
		flag=$$(test $$view = schematic && echo --schematic); \
		echo "decision bench: $$kit $$type $$corner $$view"; \
		rm -rf build/decision/runs/$$run; \
		signoff sim signoff/crrom_$$kit.toml decision_$$type --corner $$corner $$flag -j 1 --out build/decision/runs/$$run \
			> build/decision/$$run.log 2>&1; passed=$$?; \
		cat build/decision/runs/$$run/spec/decision_$$type/*/command.log 2>/dev/null \
			| awk -F' = ' 'NF == 2 && $$2 ~ /^[-+0-9.e]+$$/' > build/decision/$$run.txt; \
		sed 's/^/  /' build/decision/$$run.txt; \
		if [ $$passed -ne 0 ] || [ ! -s build/decision/$$run.txt ]; then \
			cat build/decision/$$run.log; \
			grep -h '^decision: ' build/decision/runs/$$run/spec/decision_$$type/*/command.log 2>/dev/null | sed 's/^/  /'; \
			echo "decision bench: $$run failed"; status=1; \
		fi; \
	done; done; done; done; \
	exit $$status

transfer-bench: cells
	@mkdir -p build/transfer
	@# Run each kit, multiplexer type, corner and view in its own folder, one core each
	@# Take the figures from the command's own log, since signoff keeps none
	@# from a run whose command fails.
	@status=0; \
	for kit in $(KITS); do for type in pmos nmos; do for corner in tt ss_cold; do for view in schematic extracted; do \
		run=$$kit-$$type-$$corner-$$view; \
		flag=$$(test $$view = schematic && echo --schematic); \
		echo "transfer bench: $$kit $$type $$corner $$view"; \
		rm -rf build/transfer/runs/$$run; \
		signoff sim signoff/crrom_$$kit.toml transfer_$$type --corner $$corner $$flag -j 1 --out build/transfer/runs/$$run \
			> build/transfer/$$run.log 2>&1; passed=$$?; \
		cat build/transfer/runs/$$run/spec/transfer_$$type/*/command.log 2>/dev/null \
			| awk -F' = ' 'NF == 2 && $$2 ~ /^[-+0-9.e]+$$/' > build/transfer/$$run.txt; \
		sed 's/^/  /' build/transfer/$$run.txt; \
		if [ $$passed -ne 0 ] || [ ! -s build/transfer/$$run.txt ]; then \
			cat build/transfer/$$run.log; \
			grep -h '^transfer: ' build/transfer/runs/$$run/spec/transfer_$$type/*/command.log 2>/dev/null | sed 's/^/  /'; \
			echo "transfer bench: $$run failed"; status=1; \
		fi; \
	done; done; done; done; \
	exit $$status

mismatch-study: setup
	@# Run four ngspice runs at once, one thread each
	$(RUN) -m birail.measure.mismatch --jobs 4

monte-carlo: SAMPLES = 200
monte-carlo: JOBS = 4
monte-carlo: cells
	@mkdir -p build/monte-carlo
	@# Run the offset bench's samples at tt on each kit, then read every sample's log
	@# signoff sim exits non-zero when a row misses, which is a result here and
	@# not a failure. The study itself fails on any sample without its figures.
	@for kit in $(KITS); do \
		echo "signoff sim signoff/crrom_$$kit.toml offset --corner tt --samples $(SAMPLES) -j $(JOBS) --out build/monte-carlo/$$kit"; \
		signoff sim signoff/crrom_$$kit.toml offset --corner tt --samples $(SAMPLES) -j $(JOBS) --out build/monte-carlo/$$kit \
			> build/monte-carlo/$$kit.log 2>&1; \
		grep '^row ' build/monte-carlo/$$kit.log | sed 's/^/  /'; \
	done
	$(RUN) -m birail.measure.monte_carlo --samples $(SAMPLES)

clean:
	rm -rf build
