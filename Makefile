CONFIG := signoff/aaf.toml
BENCHES := function ac thd stability supply noise offset
CORNERS := typ slow_cold slow_hot fast_cold fast_hot
PYTHON ?= python3

.PHONY: all typ test pytest signoff gmid gmid-corners clean

all: typ

# every bench at the typical corner, then the table of its rows
typ:
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner typ > /dev/null || exit 1; \
	done
	@for bench in $(BENCHES); do \
		echo; echo "## $$bench"; cat build/signoff/aaf.sim.$$bench/spec/table.md; \
	done

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

gmid:
	$(PYTHON) scripts/gmid.py --corner typ

gmid-corners:
	@for corner in $(CORNERS); do $(PYTHON) scripts/gmid.py --corner $$corner || exit 1; done

clean:
	rm -rf build
