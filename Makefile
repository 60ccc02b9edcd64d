CONFIG := signoff/aaf.toml
BENCHES := function ac thd stability supply noise offset powerup op range rails ota overload psrr rating change
CORNERS := typ slow_cold slow_hot fast_cold fast_hot
PYTHON ?= python3
comma := ,
empty :=
space := $(empty) $(empty)

.PHONY: all typ test pytest signoff signoff-core psrr rating gmid gmid-corners clean model model-dr5 sweeps $(addprefix bench-,$(BENCHES))

all: typ

# every bench at the typical corner, then the table of its rows
typ: pex model
	@for bench in $(BENCHES) model; do \
		signoff sim $(CONFIG) $$bench --corner typ > /dev/null || exit 1; \
	done
	@for bench in $(BENCHES) model; do \
		echo; echo "## $$bench"; cat build/signoff/aaf.sim.$$bench/spec/table.md; \
	done

# one bench alone under plain ngspice with the kit's typical models, in build/bench-NAME
$(addprefix bench-,$(BENCHES)): bench-%:
	@mkdir -p build/$@
	cd build/$@ && cp ../../benches/.spiceinit . && PDK=ihp-sg13g2 ngspice -b ../../benches/$*.sp

test: pytest signoff signoff-core rating

pytest:
	$(PYTHON) -m pytest -q

signoff: pex model
	signoff run $(CONFIG)

signoff-core: layout lvs-schematic
	signoff run signoff/aaf_core.toml

# supply rejection alone at the five corners, outside make test since signoff run holds its rows;
# the curves land in build/signoff/psrr/spec/psrr/CORNER
psrr: pex
	signoff sim $(CONFIG) psrr --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 --out build/signoff/psrr

# the input at vdd + 0.3 V and vss - 0.3 V through power-up and with vdd off, at the top of the supply
rating: pex
	signoff sim $(CONFIG) rating --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --at vdd=3.6 --samples 0 --out build/signoff/rating

gmid:
	$(PYTHON) scripts/gmid.py --corner typ

gmid-corners:
	@for corner in $(CORNERS); do $(PYTHON) scripts/gmid.py --corner $$corner || exit 1; done

clean:
	rm -rf build

# verilog-a model of the filter, which the model bench loads
model: build/model/aaf.osdi

build/model/aaf.osdi: model/aaf.va
	@mkdir -p build/model
	openvaf $< -o $@

# model without the node capacitance at X and Y and the switch resistance, outside CI
model-dr5: pex model
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 2 --out build/signoff/model_dr5
	@for corner in $(CORNERS); do \
		echo "## $$corner"; $(PYTHON) -m aafmeas.model --dr5 build/signoff/model_dr5/spec/model/$$corner || exit 1; \
	done

# long sweeps of the model at every corner, outside CI; the plot needs matplotlib
sweeps: pex model
	signoff sim $(CONFIG) model --corner $(subst $(space),$(comma),$(CORNERS)) --samples 0 -j 2 --out build/signoff/model_sweeps
	$(PYTHON) -m aafmeas.sweeps --runs build/signoff/model_sweeps/spec/model --corners $(CORNERS)

# layout
LAYOUT_PYTHON ?= build/venv/bin/python
DRC_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

.PHONY: layout lvs-schematic drc pex

# the kit's PCells need KLayout's python, gdstk comes from PyPI
layout:
	@test -x $(LAYOUT_PYTHON) || { $(PYTHON_EXE) -m venv --system-site-packages build/venv && build/venv/bin/python -m pip install -q gdstk; }
	@mkdir -p build/layout/tmp
	TMPDIR=$(CURDIR)/build/layout/tmp PYTHONDONTWRITEBYTECODE=1 $(LAYOUT_PYTHON) layout/aaf_core.py build/layout/aaf_core.gds
	TMPDIR=$(CURDIR)/build/layout/tmp PYTHONDONTWRITEBYTECODE=1 $(LAYOUT_PYTHON) layout/ota.py build/layout/aaf_ota.gds

lvs-schematic:
	$(PYTHON) layout/netlist.py aaf_core build/lvs/aaf_core.spice
	$(PYTHON) layout/netlist.py aaf_ota build/lvs/aaf_ota.spice

# Magic's extraction with the parallel fingers of each device merged, which the filter's benches simulate
pex: layout lvs-schematic
	signoff extract signoff/aaf_core.toml aaf_core
	@mkdir -p build/pex
	$(PYTHON) layout/merge_fingers.py build/extracted/aaf_core.spice build/pex/aaf_core.spice

drc: layout
	$(PYTHON_EXE) $(DRC_DECK) --path=build/layout/aaf_core.gds --topcell=aaf_core --mp=1 --density_thr=1 --no_density --run_dir=build/drc

# operating-point count: every bench that starts from a DC operating point, at every corner, with the
# mismatch samples of the op bench at typ, slow_cold and fast_cold
.PHONY: op-count
op-count: pex
	@mkdir -p build
	signoff sim $(CONFIG) ac stability noise offset -j 6 --out build/signoff/op_count > build/op_count.txt 2>&1 || true
	signoff sim $(CONFIG) op --corner typ,slow_cold,slow_hot,fast_cold,fast_hot --samples 0 -j 6 --out build/signoff/op_count_corners >> build/op_count.txt 2>&1 || true
	signoff sim $(CONFIG) op --corner typ,slow_cold,fast_cold -j 6 --out build/signoff/op_count_samples >> build/op_count.txt 2>&1 || true
	@echo "runs $$(ls build/signoff/op_count*/spec/*/*/run.log | wc -l)," \
		"transient fallbacks $$(grep -l 'Transient op started' build/signoff/op_count*/spec/*/*/run.log | wc -l)," \
		"failed runs $$(grep -c 'runs failed\|gave no value' build/op_count.txt)"

# picture of the drawn core for the documents (doc/aaf_core_layout.png is committed from this)
.PHONY: layout-png
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/aaf_core.gds doc/aaf_core_layout.png

# datasheet and its plots, from the output folders of signoff run on both configurations; the supply
# rejection curves come from the psrr bench of the same run
AAF_RUN ?= build/signoff/aaf
CORE_RUN ?= build/signoff/aaf_core
PSRR_RUN ?= $(AAF_RUN)
AC_RUN ?= $(AAF_RUN)
AC_COMMAND ?=

.PHONY: plots datasheet
plots:
	$(PYTHON) scripts/plots.py --aaf $(AAF_RUN) --ac $(AC_RUN) $(if $(AC_COMMAND),--ac-command "$(AC_COMMAND)") --psrr $(PSRR_RUN)

datasheet: plots
	$(PYTHON) scripts/datasheet.py --aaf $(AAF_RUN) --core $(CORE_RUN) --psrr $(PSRR_RUN)
