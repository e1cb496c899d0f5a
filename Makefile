PYTHON := .venv/bin/python
CORNER ?= tt

.PHONY: venv test lane check plots

venv: .venv/installed

.venv/installed: requirements.txt pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --no-cache-dir --quiet -r requirements.txt
	.venv/bin/pip install --no-cache-dir --quiet --no-build-isolation -e .
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

lane: venv
	signoff sim signoff/overtia.toml lane --corner $(CORNER)

check: venv
	$(PYTHON) -m pytest -q tests
	signoff run signoff/overtia.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

plots: venv
	$(PYTHON) benches/plot_channel.py doc/channel_loss.png
