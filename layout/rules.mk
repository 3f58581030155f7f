# OWN LAYOUT RULES
# The GDS list is taken when the recipe runs, not when make reads this file, so that a layout drawn
# earlier in the same make run is measured too.
.PHONY: rules

rules:
	@set -- build/layout/*.gds; \
	if [ ! -f "$$1" ]; then echo "rules: no GDS under build/layout" >&2; exit 1; fi; \
	python3 -m fundelaythermometer.layout_rules "$$@"
