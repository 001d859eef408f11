# drawn column under build/gds, never committed

.PHONY: layout layout-picture

layout: build/gds/column.gds

build/gds/column.gds: $(wildcard layout/*.py) blocks/bitcell8t.spice blocks/sense_amp.spice blocks/write_driver.spice
	python3 -m layout.column

layout-picture: build/gds/column.gds
	$${PYTHON_EXE:-python3} layout/picture.py build/gds/column.gds doc/column_layout.png
