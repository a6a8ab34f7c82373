MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: ring-layout ring-image

# redraws the committed layout/kg_ring.mag and writes build/layout/kg_ring.gds
ring-layout:
	@mkdir -p build/layout
	rm -f build/layout/kg_ring.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kg_ring.tcl < /dev/null > build/layout/kg_ring.log 2>&1
	@! grep -i error build/layout/kg_ring.log
	@test -s build/layout/kg_ring.gds

ring-image: ring-layout
	$(PYTHON_EXE) layout/image.py build/layout/kg_ring.gds doc/img/ring_layout.png
