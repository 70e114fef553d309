"""Parallel MOSFETs of an extracted netlist merged into one multi-finger device."""

import argparse
import pathlib
import re
from kusxo import cli

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class MergeError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise MergeError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def merge(text):
    """Return the netlist with every group of parallel MOSFETs as one line, and the count merged."""
    out = []
    groups = {}
    merged = 0
    for line in text.splitlines():
        if line.startswith("+"):
            raise MergeError("continuation lines are not read; the extracted netlist has one element a line")
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() not in MOS:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = words[:6]
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise MergeError(f"unparsed word {word!r} in {line!r}")
            key, text_value = word.split("=", 1)
            params[key.lower()] = text_value
        for key in ("w", "l"):
            if key not in params:
                raise MergeError(f"{name} has no {key}")
        if params.get("m", "1") != "1" or params.get("ng", "1") != "1":
            out.append(line)
            continue
        key = (min(drain, source), gate, max(drain, source), bulk, model.lower(), params["l"])
        if key in groups:
            group = groups[key]
            merged += 1
        else:
            group = {"name": name, "drain": drain, "source": source, "fingers": 0, "w": 0.0}
            group.update({area: 0.0 for area in ("ad", "as", "pd", "ps")})
            groups[key] = group
            out.append(key)
        group["fingers"] += 1
        group["w"] += value(params["w"])

        # A finger that runs the other way adds its source to the drain
        same = drain == group["drain"]
        for mine, theirs in (("ad", "as"), ("pd", "ps")):
            group[mine] += value(params.get(mine if same else theirs, "0"))
            group[theirs] += value(params.get(theirs if same else mine, "0"))
        group["other"] = {k: v for k, v in params.items() if k not in ("w", "l", "ad", "as", "pd", "ps")}
    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        _, gate, _, bulk, model, length = item
        group = groups[item]
        extra = "".join(f" {k}={v}" for k, v in group["other"].items())
        lines.append(
            f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} w={group['w'] * 1e6:.6g}u l={length}"
            f" ng={group['fingers']} ad={group['ad']:.6g} as={group['as']:.6g}"
            f" pd={group['pd']:.6g} ps={group['ps']:.6g}{extra}"
        )
    return "\n".join(lines) + "\n", merged


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    return parser.parse_args(argv)


def figures(args):
    path = pathlib.Path(args.netlist)
    if not path.is_file():
        raise MergeError(f"{path}: no such file")
    text, merged = merge(path.read_text())
    pathlib.Path(args.out).write_text(text)
    return [f"merged = {merged}"]


def main(argv=None):
    cli.run("kusxo.merge", parse, figures, MergeError, argv)


if __name__ == "__main__":
    main()
