# One kit PCell into a GDS of its own, run in KLayout
import json

import pya

params = json.loads(params_json)  # noqa: F821 (set by -rd)
layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise SystemExit("the kit's PCell library SG13_dev was not found; set KLAYOUT_PATH")
declaration = library.layout().pcell_declaration(device)  # noqa: F821
if declaration is None:
    raise SystemExit(f"no PCell {device}")  # noqa: F821

values = {p.name: p.default for p in declaration.get_parameters()}
values.update(params)
variant = layout.add_pcell_variant(library, declaration.id(), values)
top = layout.create_cell(name)  # noqa: F821
top.insert(pya.CellInstArray(variant, pya.Trans()))
layout.flatten(top.cell_index(), -1, True)
layout.write(out)  # noqa: F821
