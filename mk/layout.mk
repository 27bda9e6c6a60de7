MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/stage.gds

# magic returns 0 after a script error, so the GDS is removed first and its absence fails the rule
build/layout/stage.gds: layout/stage.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/stage.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -f $@ || { cat build/layout/magic.log; echo "layout: $@ was not written" >&2; exit 1; }

plot: doc/stage_layout.png

doc/stage_layout.png: build/layout/stage.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py build/layout/stage.gds $@

# the stage as the macro's benches simulate it: each device whole, wiring lumped
# from Magic's RC extraction (doc/layout.rst)
lumped: build/layout/stage_lumped.spice

build/layout/stage_lumped.spice: build/layout/stage.gds layout/lump.tcl signoff/stage.toml
	$(SIGNOFF) extract signoff/stage.toml stage
	tclsh layout/lump.tcl build/extracted/stage.spice $@
