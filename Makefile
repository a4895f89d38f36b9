VENV = build/venv
PYTHON = $(VENV)/bin/python
CORNER ?= tt
CONFIG = signoff/sharpread.toml

.PHONY: install unit lane model channel plots characterise signoff test clean responses

$(PYTHON):
	python3 -m venv $(VENV)

install: $(PYTHON)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

unit: install
	$(PYTHON) -m pytest -q tests

lane: install
	$(PYTHON) -m sharpread.lane --corner $(CORNER)

model: install
	$(PYTHON) -m sharpread.lane --until model --corner $(CORNER)

channel: install
	$(PYTHON) -m sharpread.channel --write

plots: channel
	$(PYTHON) -m sharpread.lane --corner tt --plot doc/eye_tt.png

characterise:
	$(PYTHON) benches/dfe_loop.py --corner tt
	$(PYTHON) benches/summer_char.py --corner tt
	$(PYTHON) benches/dll_range.py --corner tt
	$(PYTHON) benches/dfe_loop.py --corner ss
	$(PYTHON) benches/summer_char.py --corner ss
	$(PYTHON) benches/dll_range.py --corner ss
	$(PYTHON) benches/dfe_loop.py --corner ff
	$(PYTHON) benches/summer_char.py --corner ff
	$(PYTHON) benches/dll_range.py --corner ff

# signoff starts every bench with the python3 first on PATH, which must be the venv's
BENCH_PATH = $(CURDIR)/$(VENV)/bin:$(PATH)

signoff: install
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	PATH="$(BENCH_PATH)" signoff run $(CONFIG)

# the unit tests take about a minute beside the first sign-off runs, so they go side by side
test:
	$(MAKE) -j2 --output-sync=target unit signoff

clean:
	rm -rf build

responses: install
	$(PYTHON) -m sharpread.characterise --corner tt --out tests/cases/responses_tt.json

.PHONY: logic crossed

crossed: install
	$(PYTHON) benches/crossed.py

logic: install
	$(PYTHON) tests/logic/run.py --plot doc/training_trace.png

.PHONY: flow

# the flow's figures are quoted for 3 threads
FLOW_CORES ?= 3

flow:
	python3 flow/run.py --cores $(FLOW_CORES)

.PHONY: margin-scan

# reads the responses that make model CORNER=tt, ss and ff leave under build/lane
margin-scan: install
	$(PYTHON) -m sharpread.margin_scan tt=build/lane/tt/blocks/responses.json ss=build/lane/ss/blocks/responses.json \
		ff=build/lane/ff/blocks/responses.json --out doc/margin_scan.png

.PHONY: clock-cases

# outside sign-off; writes doc/clock_cases.csv
clock-cases: install
	$(PYTHON) benches/clock_cases.py tt ss ff

.PHONY: clock-mismatch

# outside sign-off, about 10 CPU minutes a seed at tt; writes doc/clock_mismatch.csv
clock-mismatch: install
	$(PYTHON) benches/clock_mismatch.py --corner tt --seeds 20 --jobs 2
