# calboost: main run, tests and sign-off

PYTHON ?= python3
CONFIG := signoff/calboost.toml
OUT := build/main

.PHONY: setup wake test signoff ci clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r python/requirements.txt

# Whole circuit waking at the typical corner: rise time, output level, power and a plot.
wake: setup
	signoff sim $(CONFIG) wake --corner tt --out $(OUT)
	$(PYTHON) python/plot_wake.py $(OUT) doc/wake_tt.png

test: setup
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

ci:
	bash .ci/run

clean:
	rm -rf build
