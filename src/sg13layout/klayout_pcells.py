# Kit PCell variants for one build
#
# Runs inside KLayout: klayout -zz -r klayout_pcells.py -rd request=FILE -rd output=FILE

import json
import sys

import pya

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    print("error: the kit's PCell library SG13_dev is not loaded; is KLAYOUT_PATH the kit's klayout folder?")
    sys.exit(3)

layout = pya.Layout()
layout.technology_name = "sg13g2"
if layout.technology_name != "sg13g2" or pya.Technology.technology_by_name("sg13g2") is None:
    print("error: KLayout has no technology sg13g2")
    sys.exit(3)

with open(request) as handle:  # noqa: F821 (set by -rd)
    variants = json.load(handle)

# Create each variant and keep a static copy under its own name
proxies = []
for name, (pcell, params) in sorted(variants.items()):
    if library.layout().pcell_declaration(pcell) is None:
        print(f"error: SG13_dev has no PCell {pcell}")
        sys.exit(3)
    proxy = layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
    if proxy is None or proxy.bbox().empty():
        print(f"error: PCell {pcell} {params} drew nothing")
        sys.exit(3)
    static = layout.create_cell(name)
    static.copy_tree(proxy)
    static.flatten(True)
    if static.name != name:
        print(f"error: cell name {name} is taken")
        sys.exit(3)
    proxies.append(proxy.cell_index())

for index in proxies:
    layout.delete_cell(index)
layout.cleanup()
layout.write(output)  # noqa: F821 (set by -rd)
print(f"wrote {len(variants)} PCell variants to {output}")  # noqa: F821
