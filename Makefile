# PassiveQuadOsc
PYTHON ?= python3
CORNER ?= typ_1p20V_27C

.PHONY: all startup test unit signoff

all: startup

startup:
	signoff sim signoff/pqo.toml startup --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/pqo.toml

test: unit signoff
