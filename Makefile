# PassiveQuadOsc
PYTHON ?= python3
CORNER ?= typ_1p20V_27C
CHANNELS_LOG = build/signoff/pqo.sim.channels/spec/channels/$(CORNER)/command.log

.PHONY: all channels startup test unit signoff

all: channels

# About 15 minutes at typical: 16 band-end runs, the two channel searches and one noise run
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
