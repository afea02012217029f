# The project's own measurement of LU.b and the wide-line spacing on the drawn L1

.PHONY: layout-rules

layout-rules: build/gds/wave_l1.gds
	$(PYTHON) tools/layout_rules.py $< wave_l1
