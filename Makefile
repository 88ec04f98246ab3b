# PassiveQuadOsc
PYTHON ?= python3
CORNER ?= typ_1p20V_27C
PDK_ROOT ?= /opt/pdk
CHANNELS_LOG = build/signoff/pqo.sim.channels/spec/channels/$(CORNER)/command.log

KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
GDS = build/gds/pqo_top.gds
LAYOUT = layout/primitives.py layout/pqo_core.py layout/pqo_bias.py layout/pqo_buffer.py layout/pqo_hybrid.py \
	layout/pqo_top.py
MERGED = build/merged/pqo_top.spice

.PHONY: all model channels startup bandsel logic reset flow bandsel-png test unit signoff records gds extracted layout-png crossings curves \
	resistors

all: model extracted channels

# Layout of the whole circuit except the inductor
gds: $(GDS)

$(GDS): $(LAYOUT)
	mkdir -p build/gds
	$(KLAYOUT) -r layout/pqo_top.py -rd out=$(GDS)

# Verilog-A model, compiled by OpenVAF
OSDI = build/model/pqo_vco.osdi

model: $(OSDI)

$(OSDI): model/pqo_vco.va
	mkdir -p build/model
	openvaf model/pqo_vco.va -o $(OSDI)

# Magic's extraction, reduced for simulation; every bench runs it
extracted: $(MERGED)

$(MERGED): $(GDS) layout/reduce_extraction.py ip/*.spice
	mkdir -p build/merged
	signoff extract layout/extract.toml pqo_top
	$(PYTHON) layout/reduce_extraction.py build/extracted/pqo_top.spice $(MERGED)

# Drawn rppd chains against the schematic devices at typical
resistors: extracted
	$(PYTHON) layout/resistor_values.py ip $(MERGED)

layout-png: $(GDS)
	$(KLAYOUT) -r layout/snapshot.py -rd gds=$(GDS) -rd png=doc/layout.png

# Band ends, the two channel searches and one noise run at one corner
channels: extracted
	signoff sim signoff/pqo.toml channels --corner $(CORNER)
	@echo "Channel settings found at $(CORNER):"
	@grep -E '^ch(978|1090)_(band|boost|vtune_v) = ' $(CHANNELS_LOG)

# Band-select search on the whole circuit at one corner, both channels
BANDSEL_LOG = build/signoff/pqo.sim.bandsel/spec/bandsel/$(CORNER)/command.log

bandsel: extracted
	signoff sim signoff/pqo.toml bandsel --corner $(CORNER)
	@echo "Band words chosen at $(CORNER):"
	@grep -E '^ch(978|1090)_(band|boost|done|fault|reach_margin_mhz) = ' $(BANDSEL_LOG)

startup: extracted
	signoff sim signoff/pqo.toml startup --corner $(CORNER)

# Band-select logic in Icarus: the self-checking bench, and the reset test on the RTL and a netlist
logic:
	signoff sim signoff/pqo.toml logic

reset:
	signoff sim signoff/pqo.toml reset

# Band-select logic through the stock OpenROAD flow, slack and violations read afresh
FLOW_GDS = build/signoff/pqo.sim.flow/spec/flow/typ_1p20V_27C/results/ihp-sg13g2/pqo_bandsel/base/6_final.gds

flow:
	signoff sim signoff/pqo.toml flow

$(FLOW_GDS):
	signoff sim signoff/pqo.toml flow

bandsel-png: $(FLOW_GDS)
	$(KLAYOUT) -r layout/snapshot.py -rd gds=$(FLOW_GDS) -rd png=doc/bandsel_layout.png

unit:
	$(PYTHON) -m pytest -q tests

signoff: model extracted
	signoff run signoff/pqo_top.toml
	signoff run signoff/pqo.toml

test: unit resistors signoff

# Crossings of the specification's ranges, outside CI
CROSSINGS = fast_1p14V_85C,slowmos_fastrc_1p14V_85C,fastmos_slowrc_1p26V_m40C,typ_1p14V_m40C,typ_1p14V_85C,typ_1p26V_m40C,typ_1p26V_85C

crossings: extracted
	signoff sim benches/crossings.toml startup --corner $(CROSSINGS) --out build/crossings/startup
	signoff sim benches/crossings.toml quadrature_mc --corner $(CROSSINGS) --out build/crossings/quadrature_mc
	signoff sim benches/crossings.toml channels --corner $(CROSSINGS) --out build/crossings/channels

# Recorded runs, outside CI
RECORDS = benches/records.toml

records:
	signoff sim $(RECORDS) drift --corner typ_1p20V_27C -j 1
	signoff sim $(RECORDS) iref_with_en --corner typ_1p20V_27C -j 1
	signoff sim $(RECORDS) varactor_cv --corner slow_1p14V_m40C -j 1
	signoff sim $(RECORDS) band_bank --corner slow_1p14V_m40C,fast_1p26V_m40C -j 1
	signoff sim $(RECORDS) band0_stress --corner fast_1p26V_m40C --at boost_set=1,0 -j 1

# Long records on the model, outside CI: tuning curves, supply and temperature, I and Q,
# and the start-up of the extracted circuit; the plots go to doc/
CURVES = typ_1p20V_27C,slow_1p14V_85C,slow_1p14V_m40C,fast_1p26V_m40C,typ_1p14V_m40C,typ_1p14V_27C,typ_1p14V_85C,typ_1p20V_m40C,typ_1p20V_85C,typ_1p26V_m40C,typ_1p26V_27C,typ_1p26V_85C

curves: model extracted
	signoff sim benches/curves.toml curves --corner $(CURVES) --out build/curves/curves
	signoff sim signoff/pqo.toml startup --corner typ_1p20V_27C --out build/curves/startup
	$(PYTHON) benches/plot_curves.py build/curves doc

