# ============================================================================
# pcell.py     one SG13_dev PCell written to GDS, run by KLayout
# ============================================================================
# Run as: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/pcell.py
# with PCELL_SPEC set to {"cell": ..., "params": {...}, "name": ..., "out": ...}.

import json
import os

import pya

spec = json.loads(os.environ["PCELL_SPEC"])

layout = pya.Layout()
layout.technology_name = "sg13g2"
if pya.Library.library_by_name("SG13_dev") is None:
    raise SystemExit("the SG13_dev library is not loaded: check KLAYOUT_PATH")

variant = layout.create_cell(spec["cell"], "SG13_dev", spec["params"])
if variant is None:
    raise SystemExit(f"SG13_dev has no PCell {spec['cell']}")

# Flatten the PCell into a plain cell of the requested name, so that gdstk
# reads shapes only and no library context.
flat = layout.create_cell(spec["name"])
flat.copy_tree(variant)
flat.flatten(True)
if flat.bbox().empty():
    raise SystemExit(f"the PCell {spec['cell']} {spec['params']} drew nothing")

options = pya.SaveLayoutOptions()
options.select_cell(flat.cell_index())
options.write_context_info = False
layout.write(spec["out"], options)
