import sys

from netlist import command, parse


def number(x):
    return f"{x:.6g}"


def merge(text):
    items = parse(text)
    groups = {}
    order = []
    for item in items:
        if item[0] != "mos":
            order.append(item)
            continue
        _, name, (drain, gate, source, body), model, params, _ = item
        key = (model, gate, body, frozenset((drain, source)), params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": name, "nodes": [drain, gate, source, body], "model": model,
                           "w": 0.0, "l": params["l"], "nf": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(("group", key))
        device = groups[key]
        swapped = drain != device["nodes"][0]
        device["w"] += params["w"]
        device["nf"] += int(params.get("nf", 1))
        device["ad"] += params.get("as" if swapped else "ad", 0.0)
        device["as"] += params.get("ad" if swapped else "as", 0.0)
        device["pd"] += params.get("ps" if swapped else "pd", 0.0)
        device["ps"] += params.get("pd" if swapped else "ps", 0.0)

    out = []
    for item in order:
        if item[0] == "group":
            d = groups[item[1]]
            out.append(f"{d['name']} {' '.join(d['nodes'])} {d['model']} ad={number(d['ad'])} "
                       f"pd={number(d['pd'])} as={number(d['as'])} ps={number(d['ps'])} "
                       f"w={number(d['w'])} l={number(d['l'])} nf={d['nf']}")
        else:
            out.append(item[-1])
    return "\n".join(out) + "\n"


def main(argv):
    return command(argv, "merge_fingers.py EXTRACTED.spice > MERGED.spice", merge)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
