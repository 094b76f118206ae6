# Merge extracted fingers

import argparse
import re
import sys

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", re.I)
JUNCTIONS = ("ad", "pd", "as", "ps")
AREAS = ("ad", "as")
SWAPPED = {"ad": "as", "pd": "ps", "as": "ad", "ps": "pd"}
SIZES = ("w", "l")


class MergeError(Exception):
    pass


def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise MergeError(f"{where}: cannot read the value {text!r}")
    return float(match[1]) * SCALE[match[2].lower()]


def joined(lines):
    """Lines with their + continuations joined, each with its first line's number."""
    out = []
    for number_, line in enumerate(lines, 1):
        if line.startswith("+"):
            if not out:
                raise MergeError(f"line {number_}: a continuation with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((number_, line.rstrip("\n")))
    return out


def parse_mos(words, where):
    """Name, nets (d g s b), model and parameters of a MOS instance line."""
    if len(words) < 6 or any("=" in w for w in words[1:6]) or not MOS.match(words[5]):
        raise MergeError(f"{where}: a MOS instance needs four nets and a model")
    params = {}
    for word in words[6:]:
        key, sep, value = word.partition("=")
        if not sep or not key or not value:
            raise MergeError(f"{where}: cannot read the parameter {word!r}")
        params[key.lower()] = value
    missing = [k for k in SIZES + JUNCTIONS if k not in params]
    if missing:
        raise MergeError(f"{where}: {words[0]} has no {', '.join(missing)}")
    for key in SIZES + JUNCTIONS + ("m",):
        if key in params:
            number(params[key], where)
    if params.get("ng", "1") != "1":
        raise MergeError(f"{where}: {words[0]} has ng={params['ng']}; Magic writes one device a finger")
    return words[0], words[1:5], words[5], params


def check_other(words, where):
    """Refuse a line that is neither an instance nor an element that passes through."""
    head = words[0][0].lower()
    if head == "x":
        if len(words) < 3:
            raise MergeError(f"{where}: cannot read the instance {' '.join(words)!r}")
    elif head in "cr":
        if len(words) != 4:
            raise MergeError(f"{where}: cannot read the element {' '.join(words)!r}")
        number(words[3], where)
    else:
        raise MergeError(f"{where}: cannot read the line {' '.join(words)!r}")


def merge(text, source="netlist"):
    """The netlist with each device's fingers as one instance with m = N."""
    out, groups, fingers = [], {}, 0
    for line_number, line in joined(text.splitlines()):
        where = f"{source}, line {line_number}"
        words = line.split()
        # pass comments and the subcircuit's lines through
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            out.append(line)
            continue

        # group each MOS finger with the device it belongs to
        first = next((k for k, w in enumerate(words) if "=" in w), len(words))
        if words[0][0].lower() == "x" and MOS.match(words[first - 1]):
            name, (drain, gate, source_net, bulk), model, params = parse_mos(words, where)
            others = tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTIONS + ("m",)))
            key = (model, frozenset((drain, source_net)), gate, bulk, others)
            count = int(number(params.get("m", "1"), where))
            group = groups.get(key)
            if group is None:
                group = {"name": name, "nets": [drain, gate, source_net, bulk], "model": model,
                         "params": params, "m": 0, "sums": dict.fromkeys(JUNCTIONS, 0.0)}
                groups[key] = group
                out.append(group)
            # take the junctions of a finger drawn the other way round from its other side
            flipped = drain != group["nets"][0]
            for key in JUNCTIONS:
                group["sums"][key] += count * number(params[SWAPPED[key] if flipped else key], where)
            group["m"] += count
            fingers += count
            continue
        check_other(words, where)
        out.append(line)

    # write each device once, where its first finger stood
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        params = dict(item["params"])
        params.pop("m", None)
        for key in JUNCTIONS:
            mean = item["sums"][key] / item["m"]
            params[key] = f"{mean / 1e-12:.6g}p" if key in AREAS else f"{mean / 1e-6:.6g}u"
        words = [item["name"], *item["nets"], item["model"]]
        words += [f"{k}={v}" for k, v in params.items()] + [f"m={item['m']}"]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n", fingers, len(groups)


def main():
    parser = argparse.ArgumentParser(description="Merge the fingers of each extracted MOS into one instance with m = N.")
    parser.add_argument("source", help="Magic's netlist, one device a finger")
    parser.add_argument("target", help="the merged netlist")
    args = parser.parse_args()
    try:
        with open(args.source) as f:
            text = f.read()
        merged, fingers, devices = merge(text, args.source)
    except (OSError, MergeError) as error:
        sys.exit(f"merge: {error}")
    with open(args.target, "w") as f:
        f.write(merged)
    print(f"merge: {fingers} fingers into {devices} devices: {args.target}")


if __name__ == "__main__":
    main()
