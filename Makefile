PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
CROSSINGS := ff_low_hot,tt_high_cold,ss_hot_passives_low,ff_hot_passives_high

.PHONY: setup amp bench pytest layout layout-plot flow signoff test crossings trim-unit clean model-records waves-plot \
	touchstone network-plot network-design joint-map pair-search ontime-curve wake-cells

setup:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

amp: layout
	signoff sim signoff/indoorlinkpa.toml amp --corner $(CORNER)

bench: layout
	signoff sim signoff/indoorlinkpa.toml $(BENCH) --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q tests

layout: build/gds/pa_core.gds

build/gds/pa_core.gds: layout/pa_core.py
	@mkdir -p build/gds
	$(PYTHON) layout/pa_core.py $@

layout-plot: build/gds/pa_core.gds
	$(PYTHON) doc/plot_layout.py $< doc/pa_core_layout.png

flow:
	$(PYTHON) flow/run.py build/flow

signoff: layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: pytest signoff
	@echo "--- bench wall times"
	@$(PYTHON) -m bench.walltimes build/signoff
	@echo "--- signoff/pending"
	@cat signoff/pending

# outside CI: each bench once at the crossings, misses recorded rather than stopping the run
crossings: layout
	-signoff sim bench/records.toml amp net off wake osc stress --corner $(CROSSINGS) --samples 0 --out build/crossings
	$(PYTHON) bench/crossings_doc.py build/crossings doc/crossings.md $(CROSSINGS)

trim-unit: layout
	signoff sim bench/records.toml trim_unit --corner tt,ss_hot,ff_hot --schematic --out build/trim_unit

clean:
	rm -rf build spec .pytest_cache

# outside CI: the model against supply at every corner, and its load-pull map with four transient checks
model-records: layout
	-signoff sim bench/records.toml model_supply --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --at vdd=1.62,1.71,1.8,1.89,1.98 --samples 0 --out build/model_records
	-signoff sim bench/records.toml model_supply --corner ff_cold_split --samples 0 --out build/model_records_split
	-signoff sim bench/records.toml load_pull --corner tt,ss_hot --samples 0 --out build/load_pull
	$(PYTHON) doc/model_records_doc.py build/model_records,build/model_records_split build/load_pull build/signoff/indoorlinkpa/spec/values.csv doc

# outside CI: the model at all 64 code pairs, the joint pick beside the two-pass search's
pair-search: layout
	-signoff sim bench/records.toml pair_search --corner tt,ss_hot --samples 0 --out build/pair_search

# outside CI: amp at every on-time code at tt and ss_hot, and the datasheet's curve of efficiency and power
ontime-curve: layout
	-signoff sim signoff/indoorlinkpa.toml amp --corner tt,ss_hot --at ontime_code=0,1,2,3,4,5,6,7 --samples 0 \
		--out build/ontime_curve
	$(PYTHON) doc/plot_ontime.py build/ontime_curve/spec/amp doc/ontime_curve.png

# outside CI: the wake bench with pa_ctrl as the kit's transistor-level cells in place of d_cosim
wake-cells: layout
	signoff sim bench/records.toml wake_cells --corner $(CORNER) --samples 0 --out build/wake_cells/$(CORNER)

# waveforms of the last `make amp` run at tt
waves-plot:
	$(PYTHON) doc/plot_waves.py build/signoff/indoorlinkpa.sim.amp/spec/amp/tt/amp.dat doc/waves_tt.png

# the network's two-port at $(CORNER) from a fresh net bench run, port 1 the drain and port 2 rf_out
touchstone: layout
	signoff sim signoff/indoorlinkpa.toml net --corner $(CORNER) --samples 0 --out build/net/$(CORNER)
	$(PYTHON) -m bench.net_twoport build/net/$(CORNER)/spec/net/$(CORNER) build/pa_net_$(CORNER).s2p \
		--band 0.5e9 12e9 --comment "pa_net schematic at $(CORNER), vdd_pa at ac ground, net bench"

# drain impedance on a Smith chart with the MIMs low, nominal and high; the net bench misses
# network_h2_rejection with the MIMs high, a row held only where they are low
network-plot: layout
	-signoff sim signoff/indoorlinkpa.toml net --corner ff_hot,tt,ss_hot --samples 0 --out build/net/passives
	$(PYTHON) doc/plot_network.py corners build/net/passives/spec/net doc/network_smith.png

# least-loss element values of pa_net for 110 + j120 ohm against pa_net.spice, and pa_net's loss split
network-design:
	$(PYTHON) -m model.netdesign values

# outside CI: the best network's efficiency over drain impedance times the model's drain efficiency,
# tt with the MIMs nominal and ss_hot with the MIMs high
joint-map: layout
	-signoff sim bench/records.toml load_pull --corner tt --samples 0 --out build/joint_map/tt
	-signoff sim bench/records.toml load_pull --corner ss_hot --samples 0 --out build/joint_map/ss_hot
	$(PYTHON) -m model.netdesign map build/joint_map/network_map.json
	$(PYTHON) doc/joint_map.py build/joint_map/network_map.json build/joint_map \
		build/joint_map/tt/spec/load_pull/tt/load_pull.json build/joint_map/ss_hot/spec/load_pull/ss_hot/load_pull.json
	$(PYTHON) doc/plot_network.py map build/joint_map/joint_map_tt.json doc/joint_map_tt.png
	$(PYTHON) doc/plot_network.py map build/joint_map/joint_map_ss_hot.json doc/joint_map_ss_hot.png
