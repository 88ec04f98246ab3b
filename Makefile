# PassiveQuadOsc
PYTHON ?= python3
CORNER ?= typ_1p20V_27C

.PHONY: all startup test unit signoff records

all: startup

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
