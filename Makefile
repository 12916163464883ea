CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTEST := env PYTHONPATH=python python3 -m pytest -q
TYPICAL_BENCHES := ac noise sp bare tran wakeup

.PHONY: all typical check-python test signoff pending

all: typical

typical:
	@for bench in $(TYPICAL_BENCHES); do \
	  signoff sim signoff/snapbalun.toml $$bench --corner tt || exit 1; \
	done

check-python:
	$(PYTEST)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: pending
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: check-python signoff
