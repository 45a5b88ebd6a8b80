# klayout -zz -r layout/pcell.py -rd device=rppd -rd name=CELL -rd out=FILE -rd params="w=1u l=10u b=0"
# KLAYOUT_PATH must hold the kit's klayout folder, so that its autorun registers SG13_dev
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
if library is None:
    raise SystemExit("SG13_dev is not registered, check KLAYOUT_PATH")

declaration = library.layout().pcell_declaration(device)
if declaration is None:
    raise SystemExit(f"SG13_dev has no PCell {device}")

values = {}
for item in params.split():
    key, value = item.split("=", 1)
    values[key] = value

known = {spec.name for spec in declaration.get_parameters()}
unknown = set(values) - known
if unknown:
    raise SystemExit(f"unknown parameters for {device}: {sorted(unknown)}")

variant = layout.add_pcell_variant(library, declaration.id(), values)
top = layout.create_cell(name)
top.insert(pya.CellInstArray(variant, pya.Trans()))
layout.flatten(top.cell_index(), -1, True)

# one flat cell a file, so that the gdstk script can read many without name clashes
options = pya.SaveLayoutOptions()
options.write_context_info = False
layout.write(out, options)
