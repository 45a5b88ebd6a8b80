# copies Magic's extraction of the core with npn13G2 self-heating off, as in cells/core.spice
# python3 layout/thermal.py build/extracted/core.spice build/layout/core_extracted.spice
import re
import sys

source, target = sys.argv[1], sys.argv[2]
text = open(source).read()
devices = re.findall(r"^X\S+ .* npn13g2 .*$", text, flags=re.MULTILINE | re.IGNORECASE)
if not devices:
    raise SystemExit(f"no npn13g2 in {source}")
text = re.sub(r"^(X\S+ .* npn13g2 .*?)\s*$", r"\1 selft=0", text, flags=re.MULTILINE | re.IGNORECASE)
open(target, "w").write(text)
print(f"wrote {target}: {len(devices)} npn13g2 with self-heating off")
