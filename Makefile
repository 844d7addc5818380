# reuse-harvest

SIGNOFF ?= signoff
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: all harvest fsm test unit fsm-test signoff pending clean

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

clean:
	rm -rf build
