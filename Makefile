# epicascode

CONFIG := signoff/epicascode.toml
BENCHES := sparam gain dcpower biasloop compression kick
PYTHON ?= python3

.PHONY: all deps typical test check signoff clean

all: deps typical

# Python packages
deps:
	$(PYTHON) -m pip install -q -r requirements.txt

# Typical-corner benches and the results table
typical:
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done
	@echo "== results at tt"
	@for bench in $(BENCHES); do tail -n +3 build/signoff/epicascode.sim.$$bench/spec/table.md; done

# Project tests
test:
	$(PYTHON) -m pytest -q tests

# What CI runs
check: deps test signoff

signoff:
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
