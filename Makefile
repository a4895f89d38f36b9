PYTHON ?= python3
CORNER ?= tt
CONFIG = signoff/sharpread.toml

.PHONY: install unit lane channel signoff test clean

install:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

unit: install
	$(PYTHON) -m pytest -q tests

lane: install
	$(PYTHON) -m sharpread.lane --corner $(CORNER)

channel: install
	$(PYTHON) -m sharpread.channel --write

signoff:
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	signoff run $(CONFIG)

test: unit signoff

clean:
	rm -rf build
