# Receiver lane

CORNER ?= tt
PYTHON_BASE ?= /usr/bin/python3
VENV := .venv
PYTHON := $(VENV)/bin/python
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PAIR_GDS := build/gds/gated_osc_pair.gds
DRAW_PAIR := $(PYTHON) layout/gated_osc_pair.py

.PHONY: all lane lane_full signoff test venv channel sampler demux logic model range trim drift ripple trim_step_burst osc_supply clockbuf input_copy eye bathtub training lane_sweep crossed layout layout_png loads loads_check pair pair_shift pair_delay clean

all: lane

# python environment
$(VENV)/done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/done

# generated channel netlist
channel: venv
	$(PYTHON) -m channel.make_ladder
	$(PYTHON) -m channel.make_fit

# main job: the transistor lane at one corner
lane: venv $(PAIR_GDS)
	signoff sim signoff/lane.toml lane --corner $(CORNER)

lane_full: venv $(PAIR_GDS)
	signoff sim signoff/lane.toml lane_full --corner $(CORNER)

# block benches
sampler: venv
	signoff sim signoff/lane.toml sampler --corner $(CORNER)

demux: venv
	signoff sim signoff/lane.toml demux --corner $(CORNER)

model: venv $(PAIR_GDS)
	signoff sim signoff/lane.toml model --corner $(CORNER)

range: venv $(PAIR_GDS)
	signoff sim signoff/lane.toml range --corner $(CORNER)

trim: venv $(PAIR_GDS)
	signoff sim signoff/lane.toml trim --corner $(CORNER) --samples 5

drift: venv $(PAIR_GDS)
	signoff sim signoff/lane.toml drift --corner $(CORNER)

ripple: venv $(PAIR_GDS)
	signoff sim signoff/lane.toml ripple --corner $(CORNER)

trim_step_burst: venv $(PAIR_GDS)
	signoff sim signoff/lane.toml trim_step_burst --corner $(CORNER)

osc_supply: venv $(PAIR_GDS)
	signoff sim signoff/lane.toml osc_supply --corner $(CORNER)

clockbuf: venv
	signoff sim signoff/lane.toml clockbuf_skew --corner $(CORNER)

input_copy: venv $(PAIR_GDS)
	signoff sim signoff/lane.toml input_copy --corner $(CORNER)

logic: venv
	signoff sim signoff/lane.toml logic --corner tt

# gated_osc_pair layout, its picture and its block bench
# Every target that simulates the pair takes the GDS file, so that a fresh
# clone draws it first. make layout always draws it again.
$(PAIR_GDS): layout/gated_osc_pair.py cells/gated_osc_pair.spice $(VENV)/done
	$(DRAW_PAIR)

layout: venv
	$(DRAW_PAIR)

layout_png: layout
	$(PYTHON_EXE) layout/plot.py build/gds/gated_osc_pair.gds doc/layout.png

# replica and copy loads from the pair's extraction, written or checked
loads: venv $(PAIR_GDS)
	signoff extract signoff/gated_osc_pair.toml gated_osc_pair --to build/extracted_loads
	$(PYTHON) layout/replica_match.py build/extracted_loads/gated_osc_pair.spice --write

loads_check: venv $(PAIR_GDS)
	signoff extract signoff/gated_osc_pair.toml gated_osc_pair --to build/extracted_loads
	$(PYTHON) layout/replica_match.py build/extracted_loads/gated_osc_pair.spice --check

pair: venv $(PAIR_GDS)
	signoff sim signoff/gated_osc_pair.toml pair --corner $(CORNER)

# frequency shift that extraction adds, at every corner
pair_shift: venv $(PAIR_GDS)
	signoff sim signoff/gated_osc_pair.toml pair --corner tt,slow,fast -j 2 --out build/sim/pair_shift/extracted
	signoff sim signoff/gated_osc_pair.toml pair --corner tt,slow,fast -j 2 --schematic --out build/sim/pair_shift/schematic
	$(PYTHON) benches/pair.py shift build/sim/pair_shift/extracted build/sim/pair_shift/schematic

# restart and tracking delays that extraction adds, at every corner
pair_delay: venv $(PAIR_GDS)
	signoff sim signoff/gated_osc_pair.toml pair_delay --corner tt,slow,fast -j 2 --out build/sim/pair_delay/extracted
	signoff sim signoff/gated_osc_pair.toml pair_delay --corner tt,slow,fast -j 2 --schematic --out build/sim/pair_delay/schematic
	$(PYTHON) benches/pair_delay.py compare build/sim/pair_delay/extracted build/sim/pair_delay/schematic

# recorded sweeps, outside CI
eye: venv $(PAIR_GDS)
	signoff sim signoff/lane.toml lane --corner tt --out build/sim/eye
	$(PYTHON) benches/plot_eye.py build/sim/eye/spec/lane/tt/half_idle28/lane.txt doc/eye_tt.png --deck idle28 --title "Lane bench at tt, deck idle28, build/sim/eye"

bathtub: venv $(PAIR_GDS)
	signoff sim signoff/lane.toml model --corner tt --out build/sim/bathtub
	$(PYTHON) model/plot_bathtub.py build/sim/bathtub/spec/model/tt/eye.json --out doc/model_bathtub.png

training: venv
	signoff sim signoff/lane.toml logic --corner tt --out build/sim/training
	$(PYTHON) tb/plot_training.py build/sim/training/spec/logic/tt/logic_calibration_trace.csv --out doc/training_trace.png

lane_sweep: venv $(PAIR_GDS)
	$(PYTHON) benches/lane_sweep.py config signoff/lane.toml build/sim/lane_sweep/lane_sweep.toml
	for corner in tt slow fast; do \
	  for bench in lane_sweep_half lane_sweep_full; do \
	    signoff sim build/sim/lane_sweep/lane_sweep.toml $$bench --corner $$corner \
	      --out build/sim/lane_sweep/$$bench/$$corner; \
	  done; \
	done
	$(PYTHON) benches/lane_sweep.py record build/sim/lane_sweep doc/lane_sweep.rst

crossed: venv $(PAIR_GDS)
	$(PYTHON) crossed/run.py

test: venv
	$(PYTHON) -m pytest -q tests

# Every configuration but the last runs in the background, since the drawn
# pair's checks would otherwise wait for the lane; the last one prints as it
# goes, and ngspice runs share one queue of run slots.
signoff: venv test $(PAIR_GDS) loads_check
	@mkdir -p build/logs; status=0; last=$(lastword $(CONFIGS)); \
	for config in $(filter-out $(lastword $(CONFIGS)),$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  (signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status) & \
	done; \
	echo "== signoff run $$last"; signoff run $$last || status=1; wait; \
	for config in $(filter-out $(lastword $(CONFIGS)),$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
