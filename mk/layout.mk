# Drawn core and its picture
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: layout layout-png

all: build/gds/lna_core.gds

build/gds/lna_core.gds: layout/lna_core.py layout/pcell.py
	$(PYTHON) layout/lna_core.py --out $@

layout: build/gds/lna_core.gds

# doc/lna_core.png is committed; remake it after a layout change
layout-png: build/gds/lna_core.gds layout/render.py
	$(KLAYOUT_ENV) klayout -zz -r layout/render.py -rd gds=build/gds/lna_core.gds -rd out=doc/lna_core.png
