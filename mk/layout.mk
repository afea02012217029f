# Drawn L1 wave equivalent: Magic writes its GDS in build/gds, and extblock.py adds the resistor marker

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
all: layout
layout: build/gds/wave_l1.gds

build/gds/wave_l1.gds: layout/wave_l1.tcl layout/extblock.py
	@mkdir -p $(dir $@)
	rm -f $@
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/wave_l1.tcl) \
	  </dev/null >wave_l1.magic.log 2>&1 || { cat wave_l1.magic.log; exit 1; }
	@grep -q -i -E '^Error|error parsing' $(dir $@)wave_l1.magic.log && { cat $(dir $@)wave_l1.magic.log; exit 1; } || true
	$(PYTHON) layout/extblock.py $@

# The layout picture in doc/ is made by this rule and committed
doc/wave_l1_layout.png: build/gds/wave_l1.gds layout/render.py
	$(PYTHON) layout/render.py $< $@
