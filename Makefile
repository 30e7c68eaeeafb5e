PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: setup amp bench pytest signoff test clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

amp:
	signoff sim signoff/indoorlinkpa.toml amp --corner $(CORNER)

bench:
	signoff sim signoff/indoorlinkpa.toml $(BENCH) --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: pytest signoff
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec .pytest_cache
