# reuse-harvest

SIGNOFF ?= signoff
CORNER ?= tt
PYTHON ?= python3
export TMPDIR ?= /tmp

.PHONY: all harvest fsm test unit fsm-test signoff pending rectifier-settings rectifier-codes crossings clean

all: harvest

# main job: the harvest bench at one corner, -8 dBm, 2.45 GHz, 100 kohm
harvest: fsm
	$(SIGNOFF) sim signoff/harvester.toml harvest --corner $(CORNER) --at pin_dbm=-8 --at rload=100e3 --at freq=2.45e9

fsm:
	yosys -q -c scripts/fsm_synth.tcl

# what CI runs
test: unit fsm-test signoff

unit:
	sh tests/run

fsm-test: fsm
	sh tests/fsm/run.sh

signoff: fsm
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# rectifier_rf at three solver settings from both well states, tt, code 15
rectifier-settings:
	$(PYTHON) scripts/rectifier_settings.py run build/rectifier_settings $(CORNER) 15

# rectifier_rf at all sixteen codes, -8 dBm
rectifier-codes:
	$(SIGNOFF) sim signoff/harvester.toml rectifier_rf --corner $(CORNER) --at code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 \
	    --at pin_dbm=-8 --at rload=100e3 --at freq=2.45e9 --out build/rectifier_codes/$(CORNER)

# each block's shortest bench at the crossings of the specification's ranges, outside ci
crossings:
	$(PYTHON) scripts/crossings.py run build/crossings doc/crossings.md 2

clean:
	rm -rf build
