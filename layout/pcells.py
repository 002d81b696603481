# Run inside KLayout: klayout -zz -rd spec=SPEC.json -rd out=OUT.gds -r layout/pcells.py
# Each entry of SPEC.json is "name": ["pcell", {parameter: "value"}]. The kit's PCells are
# made one at a time and written as plain cells under the given names, so gdstk can read them.
import json

import pya

entries = json.load(open(spec))
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise SystemExit("pcells: the kit's SG13_dev library is not loaded (KLAYOUT_PATH)")

target = pya.Layout()
target.dbu = 0.001
for name, (pcell, parameters) in sorted(entries.items()):
    source = pya.Layout()
    source.technology_name = "sg13g2"
    pcell_id = library.layout().pcell_id(pcell)
    if pcell_id is None:
        raise SystemExit(f"pcells: no PCell {pcell} in SG13_dev")
    variant = source.cell(source.add_pcell_variant(library, pcell_id, parameters))
    if variant.bbox().empty():
        raise SystemExit(f"pcells: {pcell} {parameters} drew nothing")
    cell = target.create_cell(name)
    cell.copy_tree(variant)
    cell.flatten(True)

target.write(out)
