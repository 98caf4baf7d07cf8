PYTHON ?= python3
CONFIG := signoff/butro.toml
CORNERS := typical slow_cold slow_hot fast_cold fast_hot

.PHONY: macro test tables trim buffer settle crossings clean layout

# The macro at typical, without the mismatch samples
macro:
	signoff sim $(CONFIG) macro --corner typical --samples 0

# The core's GDS, and the ring without its estimated wire loads for LVS
layout:
	mkdir -p build/lvs
	sed '/^cw[0-9]/d' circuit/ring.spice > build/lvs/ring.spice
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout $(PYTHON) layout/core.py

test: layout
	$(PYTHON) -m pytest -q tests
	for config in signoff/*.toml; do case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; done

tables:
	cd sizing && $(PYTHON) gmid.py && $(PYTHON) inverter_delay.py && $(PYTHON) bank_dc.py && $(PYTHON) ring_sweep.py

trim:
	$(PYTHON) -m butro.write_codes $(CONFIG)

buffer:
	$(PYTHON) sizing/buffer_check.py

# Start-up and settling from a long idle at every corner
settle:
	for corner in $(CORNERS); do signoff sim $(CONFIG) startup --corner $$corner --samples 0 || exit 1; done

clean:
	rm -rf build
