# Set-up and the two entry points of the README: `make run` and `make test`.
PYTHON ?= python3.11
VENV ?= .venv
BIN := $(VENV)/bin

.PHONY: setup run release release-paths release-signoff release-delay ci test unit device fit benchmark delay signoff paths \
	pending grid

$(BIN)/imad: pyproject.toml
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2"; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e .
	@touch $@

setup: $(BIN)/imad

# the release set, the product: every built cell at every built corner, its timed paths and its sign-off
run: release release-paths release-signoff release-delay

release: setup
	$(BIN)/imad run --set release

release-paths: setup
	$(BIN)/imad paths --set release

release-signoff: setup
	signoff run signoff/release-fresh.toml
	$(BIN)/imad histograms --set release --signoff build/signoff/release-fresh
	signoff run signoff/release-aged.toml
	$(BIN)/imad pending --built slow_1p08V_125C_worst10y

# the flip-flop at duties of its own for the clock, data and latch, and reset pMOS, from the release set's
# per-pMOS axes, judged against a direct aged run
release-delay: setup
	$(BIN)/imad delay --cell sg13g2_dfrbp_1 --arc "CLK->Q" --edge fall --slew 1.9 --load 0.004 \
	    --voltage 1.2 --temperature 60 --years 3 --duty 0.5 --duty-of XP1=0.9 --duty-of XP5=0.9 \
	    --duty-of XP8=0.9 --duty-of XP10=0.9 --duty-of XP12=0.9 --duty-of XP14=0.9 --duty-of XP15=0.9 \
	    --duty-of XP16=0.9 --duty-of XP0=0 --duty-of XP7=0 --duty-of XP13=0 --direct

# the CI set, a fixed sample of the release set named in data/corners.toml
ci: setup
	$(BIN)/imad run --set ci

unit: setup
	$(BIN)/python -m pytest -q

# one answer of imad delay at an off-grid point and an uneven stress, and one of the flip-flop at one duty on
# every pMOS, each judged against a direct aged run
delay: setup
	$(BIN)/imad delay --cell sg13g2_nand3_1 --arc "A->Y" --edge rise --slew 0.8 --load 0.05 \
	    --voltage 1.3 --temperature 80 --years 5 --duty 0.5 --duty-of XP0=0.9 --duty-of XP1=0.2 --direct
	$(BIN)/imad delay --cell sg13g2_dfrbp_1 --arc "RESET_B->Q_N" --edge rise --slew 1.9 --load 0.2 \
	    --voltage 1.25 --temperature 100 --years 7 --duty 0.7 --direct

device: setup
	$(BIN)/imad device --corner slow_1p08V_125C --profile worst10y

fit: setup
	$(BIN)/imad fit

benchmark: setup
	$(BIN)/imad benchmark --corner slow_1p08V_125C --profile typ10y

signoff: setup
	signoff run signoff/fresh.toml
	$(BIN)/imad histograms
	signoff run signoff/aged.toml

# designs/paths mapped onto every library of the CI set, its paths timed by OpenSTA and run in ngspice
paths: setup
	$(BIN)/imad paths --set ci

pending: setup
	$(BIN)/imad pending --built slow_1p08V_125C_worst10y

test: unit ci benchmark delay device fit signoff paths pending

grid: setup
	$(BIN)/imad grid --corner typ_1p20V_25C
	$(BIN)/imad grid --corner slow_1p08V_125C
