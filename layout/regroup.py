"""Regroup the fingers that Magic extracts into the schematic's transistor instances."""

import argparse
import collections
import re
import sys

CELL_FILES = ["spice/core.spice", "spice/auxpair.spice", "spice/lna.spice", "spice/bias.spice"]
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def split_card(line):
    words = line.split(";")[0].split()
    nets, params = [], {}
    for word in words[1:]:
        if "=" in word:
            key, val = word.split("=", 1)
            params[key.lower()] = val
        else:
            nets.append(word.lower())
    return words[0], nets, params


def read_subcircuits(paths):
    cells = {}
    for path in paths:
        name = None
        for line in open(path):
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            if line.lower().startswith(".subckt"):
                words = line.split()
                name, ports, cards = words[1].lower(), [w.lower() for w in words[2:]], []
                cells[name] = (ports, cards)
            elif line.lower().startswith(".ends"):
                name = None
            elif name is not None:
                cards.append(line)
    return cells


def flatten(cells, cell, net_map, prefix, out):
    ports, cards = cells[cell]
    for card in cards:
        name, nets, params = split_card(card)
        mapped = [net_map.get(n, prefix + n) for n in nets]
        model = nets[-1]
        if model in MOS_MODELS:
            drain, gate, source, bulk = mapped[:4]
            ng = int(params.get("ng", "1"))
            out.append(dict(name=prefix + name.lower(), d=drain, g=gate, s=source, b=bulk, model=model,
                            w=value(params["w"]), l=value(params["l"]), ng=ng,
                            rf=params.get("rfmode") == "1"))
        elif model in cells:
            sub_ports = cells[model][0]
            inner = dict(zip(sub_ports, mapped[:-1]))
            flatten(cells, model, inner, prefix + name.lower() + "_", out)


def key_of(model, d, g, s, b, length):
    return (model, tuple(sorted((d, s))), g, b, round(length * 1e9))


def regroup(extracted_lines, schematic):
    wanted = collections.defaultdict(list)
    for device in schematic:
        wanted[key_of(device["model"], device["d"], device["g"], device["s"], device["b"], device["l"])].append(device)

    fingers = collections.defaultdict(list)
    kept = []
    for line in extracted_lines:
        words = line.split()
        if len(words) > 5 and words[5].lower() in MOS_MODELS:
            name, nets, params = split_card(line)
            d, g, s, b, model = nets[:5]
            key = key_of(model, d, g, s, b, value(params["l"]))
            if key in wanted:
                fingers[key].append((d, s, params))
                continue
        kept.append(line)

    cards = []
    for key, devices in wanted.items():
        found = fingers.get(key, [])
        need = sum(device["ng"] for device in devices)
        if len(found) != need:
            raise SystemExit(f"regroup: {devices[0]['name']} and its twins need {need} fingers, the layout has {len(found)}")
        for device in devices:
            finger_w = device["w"] / device["ng"]
            take, found = found[:device["ng"]], found[device["ng"]:]
            sums = dict(ad=0.0, as_=0.0, pd=0.0, ps=0.0)
            for d, s, params in take:
                if abs(value(params["w"]) - finger_w) > 1e-9:
                    raise SystemExit(f"regroup: {device['name']} has a {params['w']} finger, not {finger_w:g}")
                flipped = d != device["d"]
                sums["ad"] += value(params["as" if flipped else "ad"])
                sums["as_"] += value(params["ad" if flipped else "as"])
                sums["pd"] += value(params["ps" if flipped else "pd"])
                sums["ps"] += value(params["pd" if flipped else "ps"])
            card = (f"X{device['name']} {device['d']} {device['g']} {device['s']} {device['b']} {device['model']}"
                    f" w={device['w']:.6g} l={device['l']:.6g} ng={device['ng']}"
                    f" ad={sums['ad']:.6g} as={sums['as_']:.6g} pd={sums['pd']:.6g} ps={sums['ps']:.6g} pre_layout=0")
            cards.append(card + (" rfmode=1" if device["rf"] else ""))
    return kept, cards


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("extracted", help="Magic's netlist from signoff extract")
    parser.add_argument("output")
    parser.add_argument("--cell", default="core")
    args = parser.parse_args(argv)

    cells = read_subcircuits(CELL_FILES)
    ports = cells[args.cell][0]
    schematic = []
    flatten(cells, args.cell, {p: p for p in ports}, "", schematic)

    lines = [line.rstrip("\n") for line in open(args.extracted)]
    end = next(i for i, line in enumerate(lines) if line.lower().startswith(".ends"))
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    kept, cards = regroup(lines[start + 1:end], schematic)
    with open(args.output, "w") as out:
        out.write("* core, extracted by Magic, fingers regrouped into the schematic's instances by layout/regroup.py\n")
        out.write("\n".join(lines[:start + 1] + kept + cards + lines[end:]) + "\n")


if __name__ == "__main__":
    sys.exit(main())
