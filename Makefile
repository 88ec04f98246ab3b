# PassiveQuadOsc
PYTHON ?= python3
CORNER ?= typ_1p20V_27C
CHANNELS_LOG = build/signoff/pqo.sim.channels/spec/channels/$(CORNER)/command.log

.PHONY: all channels startup test unit signoff records

all: channels

# Band ends, the two channel searches and one noise run at one corner
channels:
	signoff sim signoff/pqo.toml channels --corner $(CORNER)
	@echo "Channel settings found at $(CORNER):"
	@grep -E '^ch(978|1090)_(band|boost|vtune_v) = ' $(CHANNELS_LOG)

startup:
	signoff sim signoff/pqo.toml startup --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/pqo.toml

test: unit signoff

# Recorded runs, outside CI
RECORDS = benches/records.toml

records:
	signoff sim $(RECORDS) drift --corner typ_1p20V_27C -j 1
	signoff sim $(RECORDS) iref_with_en --corner typ_1p20V_27C -j 1
	signoff sim $(RECORDS) varactor_cv --corner slow_1p14V_m40C -j 1
	signoff sim $(RECORDS) band_bank --corner slow_1p14V_m40C,fast_1p26V_m40C -j 1
	signoff sim $(RECORDS) band0_stress --corner fast_1p26V_m40C --at boost_set=1,0 -j 1
