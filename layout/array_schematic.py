import re
import sys

text = open("cells/humslice.spice").read()
body = re.search(r"^\.subckt humslice_array (.*?)\n(.*?)^\.ends humslice_array", text, re.S | re.M)
ports = body.group(1).split()

# Bus and tap ports joined as the drawing joins them
joined = {}
for k in range(1, 16):
    joined[f"inp{k}"] = "inp"
    joined[f"inn{k}"] = "inn"
    joined[f"cp{k}"] = f"t{k}"
    joined[f"cn{k}"] = f"t{16 - k}"

outer = []
for port in ports:
    name = joined.get(port, port)
    if name not in outer and not re.fullmatch(r"t\d+", name):
        outer.append(name)

# The estimated wire capacitors are left out: LVS refuses ideal elements.
lines = [".subckt array " + " ".join(outer)]
for line in body.group(2).splitlines():
    if not line.strip() or line.startswith("*") or line.lower().startswith("c"):
        continue
    words = line.split()
    lines.append(" ".join(joined.get(w, w) for w in words))
lines.append(".ends array")
sys.stdout.write("\n".join(lines) + "\n")
