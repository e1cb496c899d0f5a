PYTHON := .venv/bin/python
CORNER ?= tt
JOBS ?= 1

.PHONY: venv test lane lane-seed2 budget deskew offset wake logic check plots bias-seeds wires2x flow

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

# the tt lane of design review finding DR-13, with mismatch seed 2 and other neighbour patterns
lane-seed2: venv
	$(PYTHON) benches/lane.py --lane --corner tt --seed 2 --neighbour-seed 2 --folder build/lane/tt-seed2

budget: venv
	signoff sim signoff/overtia.toml model --corner $(CORNER)

deskew: venv
	signoff sim signoff/overtia.toml deskew --corner $(CORNER)

offset: venv
	signoff sim signoff/overtia.toml offset --corner $(CORNER)

wake: venv
	signoff sim signoff/overtia.toml wake --corner $(CORNER)

# the lane's energy row at seed 1 as LANE_ENERGY gives each seed's implied energy
bias-seeds: venv
	$(PYTHON) benches/bias_seeds.py --corner $(CORNER) --sensitivity 12 $(if $(LANE_ENERGY),--lane-energy $(LANE_ENERGY))

# lane, capture, deskew and rx_ac at tt and ss with cwire as the corners set it and doubled; every run starts up
# to two ngspice processes, so JOBS=2 takes four cores
wires2x: venv
	$(PYTHON) benches/wires2x.py --jobs $(JOBS)

logic: venv
	$(PYTHON) tb/run.py cases

# the group through the stock OpenROAD flow on ASAP7 at four threads, with its slow and fast corners
flow: venv
	signoff sim signoff/overtia.toml flow

check: venv
	$(PYTHON) -m pytest -q tests
	signoff run signoff/overtia.toml
	@echo "open items (signoff/pending):"
	@cat signoff/pending

plots: venv
	$(PYTHON) benches/plot_channel.py doc/channel_loss.png
