# ==============================================================================
# Makefile: PAIL benches, tests and sign-off
# ==============================================================================

CONFIG  := signoff/pail.toml
BENCHES := sparam lowgain noise noise_low psrr aggressor mode standby powerdown settling startup power
CORNER  := tt
VENV    := build/venv

# Benches' post scripts call python3, so the venv comes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.DEFAULT_GOAL := all
.PHONY: all results plots datasheet crossings linearity test pytest signoff venv clean layout layout-plot density lef stats views $(BENCHES)

# ------------------------------------------------------------------------------
# Python packages, in a venv so that no system Python is touched
# ------------------------------------------------------------------------------
venv: $(VENV)/done

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
# Main job: every bench at one corner, then the results table
# ------------------------------------------------------------------------------
all: venv $(BENCHES)
	@$(MAKE) --no-print-directory results

$(BENCHES): venv layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

results:
	@head -n 2 build/signoff/pail.sim.sparam/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/pail.sim.$$bench/spec/table.md; done

plots: venv
	PYTHONPATH=. python3 doc/plots.py

# Datasheet table and curves, from the last `make signoff`
datasheet: plots
	python3 doc/characteristics.py

# ------------------------------------------------------------------------------
# Layout of the drawn core
# ------------------------------------------------------------------------------
MAGICRC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := pail_input pail_combiner pail_driver pail_bias
LAYOUT_SCRIPTS := core driver bias

layout: venv
	rm -rf build/layout
	mkdir -p build/layout
	@for script in $(LAYOUT_SCRIPTS); do \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$script.tcl > build/layout/$$script.log 2>&1 || exit 1; \
	done
	@for cell in $(LAYOUT_CELLS); do \
	  python3 layout/fix_gds.py build/layout/$$cell.magic.gds build/layout/$$cell.gds || exit 1; \
	  python3 layout/abstract.py build/layout/$$cell.gds netlist/$$cell.sp build/layout/$$cell.lef || exit 1; \
	done

layout-plot: layout
	python3 layout/plot.py

# ------------------------------------------------------------------------------
# Current density of the drawn blocks at the operating point of every corner,
# each path within 0.75 of the kit's limit
# ------------------------------------------------------------------------------
DENSITY_CORNERS := tt,ss_cold,ss_hot,ff_cold
DENSITY_RUN     := signoff sim --out build/density signoff/pail_schematic.toml op --corner $(DENSITY_CORNERS) --schematic

density: venv layout
	$(DENSITY_RUN)
	python3 layout/density.py --op build/density/spec/op --corners $(DENSITY_CORNERS) --bar 0.75 \
	  --run "$(DENSITY_RUN)" --out doc/current_density.rst $(addprefix build/layout/,$(LAYOUT_CELLS))

# ------------------------------------------------------------------------------
# Size, vias and extracted wiring of each drawn block, outside CI
# ------------------------------------------------------------------------------
stats: venv layout
	rm -rf build/stats
	mkdir -p build/stats/c build/stats/rc
	@for cell in $(LAYOUT_CELLS); do \
	  signoff extract signoff/pail.toml $$cell > /dev/null || exit 1; \
	  cp build/extracted/$$cell.spice build/stats/c/ || exit 1; \
	  signoff extract signoff/pail_rc.toml $$cell > /dev/null || exit 1; \
	  cp build/extracted/$$cell.spice build/stats/rc/ || exit 1; \
	done
	python3 layout/stats.py --c build/stats/c --rc build/stats/rc --out doc/blocks.rst $(LAYOUT_CELLS)

# ------------------------------------------------------------------------------
# Pins of the LEF abstracts: reach from above and width for the supply current
# ------------------------------------------------------------------------------
lef: density
	python3 layout/lef_check.py --op build/density/spec/op --corners $(DENSITY_CORNERS) \
	  $(addprefix build/layout/,$(LAYOUT_CELLS))

# ------------------------------------------------------------------------------
# Views for an integrator: GDS, LEF and the netlist extracted with resistance
# of each drawn block, and Touchstone files with noise parameters of the whole
# amplifier at every corner in both modes, transistors and model
# ------------------------------------------------------------------------------
# Leave out --corner, so every row keeps its own corners and the rows of the
# typical corner alone are not judged at the others.
views: venv layout
	@for bench in sparam noise lowgain noise_low model; do \
	  signoff sim $(CONFIG) $$bench --samples 0 || exit 1; \
	done
	@for bench in noise_params noise_params_low; do \
	  signoff sim sweeps/views.toml $$bench || exit 1; \
	done
	rm -rf build/views
	PYTHONPATH=. python3 views/touchstone.py
	@for cell in $(LAYOUT_CELLS); do \
	  signoff extract signoff/pail_rc.toml $$cell > /dev/null || exit 1; \
	  cp build/layout/$$cell.gds build/layout/$$cell.lef build/views/ || exit 1; \
	  cp build/extracted/$$cell.spice build/views/$$cell.rc.spice || exit 1; \
	  echo "views: build/views/$$cell.gds, $$cell.lef, $$cell.rc.spice"; \
	done

# ------------------------------------------------------------------------------
# Crossings of the operating range, outside CI
# ------------------------------------------------------------------------------
CROSSINGS := ss_cold_high ff_hot_low_bcs ff_hot_low_wcs ss_hot_bcs ff_cold_wcs

crossings: venv layout
	signoff run sweeps/crossings.toml -v
	@for corner in $(CROSSINGS); do \
	  signoff sim sweeps/crossings.toml op --corner $$corner --schematic || exit 1; \
	done

# ------------------------------------------------------------------------------
# Two-tone IIP3 of the transistors in both modes, outside CI
# ------------------------------------------------------------------------------
linearity: venv layout
	signoff sim sweeps/linearity.toml linearity
	signoff sim sweeps/linearity.toml linearity_low

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: pytest density lef signoff

pytest: venv
	python3 -m pytest -q tests

signoff: venv layout
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  start=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "run time of $$config: $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
