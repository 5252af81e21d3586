MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := coarse_source fine_sink detector cap_array
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

.PHONY: layout rules layout-plots

layout: $(LAYOUTS)

# A script that stops on an error leaves Magic reading stdin, so it gets /dev/null. Magic
# exits 0 all the same, so the GDS and the log are checked. Magic writes rppd without its
# EXTBlock, which extblock.py adds.
build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py layout/rules.py
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -s $@ && ! grep -qi 'error\|problems occurred' $(@D)/$*.log || { tail -20 $(@D)/$*.log; rm -f $@; exit 1; }
	python3 layout/extblock.py $@ $* || { rm -f $@; exit 1; }

rules: $(LAYOUTS)
	@set -e; for cell in $(DRAWN); do python3 layout/rules.py build/layout/$$cell.gds $$cell; done

layout-plots: $(DRAWN:%=doc/plots/layout_%.png)

doc/plots/layout_%.png: build/layout/%.gds doc/plot_layout.py
	python3 doc/plot_layout.py $< $@
