# The project's own measurement of two kit rules (LU.b and the wide-line spacing) on the drawn
# L1 equivalent, by tools/layout_rules.py; it exits non-zero on a violation or a GDS that it
# cannot measure. build/gds/wave_l1.gds is made by the layout rules (mk/layout.mk).

.PHONY: layout-rules

layout-rules: build/gds/wave_l1.gds
	$(PYTHON) tools/layout_rules.py $< wave_l1
