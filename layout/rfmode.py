"""Put rfmode=1 back on every varactor finger of the extracted array; Magic drops it."""
import re
import sys

extracted, schematic, target = sys.argv[1:4]


def is_finger(line):
    return re.match(r"x", line, re.I) and " sg13_lv_nmos " in f" {line} "


wanted = sum(1 for line in open(schematic) if is_finger(line) and "rfmode=1" in line)
lines, found = [], 0
for line in open(extracted).read().splitlines():
    if is_finger(line):
        line = re.sub(r"\s+rfmode=\S+", "", line) + " rfmode=1"
        found += 1
    lines.append(line)
if wanted == 0 or found != wanted:
    sys.exit(f"{extracted}: {found} varactor fingers, the schematic has {wanted}")
open(target, "w").write("* written by layout/rfmode.py from Magic's extraction\n" + "\n".join(lines) + "\n")
print(f"{target}: rfmode=1 on {found} fingers")
