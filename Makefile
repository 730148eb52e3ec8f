SIGNOFF ?= signoff
CONFIG := signoff/wakebiquad.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: sim test pytest signoff bench crossings clean

# Main job: wake-up and response of the whole circuit at one corner
sim:
	$(SIGNOFF) sim $(CONFIG) wake --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) ac --corner $(CORNER)

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# One bench at one corner: make bench BENCH=thd CORNER=ss_cold
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build spec
