# ==============================================================================
# Makefile: PAIL benches, tests and sign-off
# ==============================================================================

CONFIG  := signoff/pail.toml
BENCHES := sparam noise psrr aggressor settling startup power op
CORNER  := tt

.PHONY: all results plots test pytest signoff clean $(BENCHES)

# ------------------------------------------------------------------------------
# Main job: every bench at one corner, then the results table
# ------------------------------------------------------------------------------
all: $(BENCHES)
	@$(MAKE) --no-print-directory results

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

results:
	@head -n 2 build/signoff/pail.sim.sparam/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/pail.sim.$$bench/spec/table.md; done

plots:
	PYTHONPATH=. python3 doc/plots.py

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  start=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "run time of $$config: $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
