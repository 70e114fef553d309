"""Our cells rewritten for the kit's KLayout LVS, which reads kit devices by their SPICE letter."""

import argparse
import pathlib

from kusxo import cli

LETTERS = {
    "sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "sg13_hv_nmos": "M", "sg13_hv_pmos": "M",
    "npn13g2": "Q", "rppd": "R", "rsil": "R", "rhigh": "R", "cap_cmim": "C",
}


class CdlError(Exception):
    pass


def convert(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+"):
            raise CdlError("continuation lines are not read")
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            lines.append(line)
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        model = nodes[-1].lower()
        if model in LETTERS:
            line = f"{LETTERS[model]}{words[0]} " + " ".join(words[1:])
        # The kit LVS compares the emitter size, which npn13G2 fixes at 0.07 um by 0.9 um
        if model == "npn13g2" and "we=" not in line.lower():
            line += " we=0.07u le=0.9u"
        lines.append(line)
    return "\n".join(lines) + "\n"


def parse(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", required=True)
    return parser.parse_args(argv)


def figures(args):
    texts = []
    for name in args.cells:
        path = pathlib.Path(name)
        if not path.is_file():
            raise CdlError(f"{path}: no such file")
        texts.append(convert(path.read_text()))
    pathlib.Path(args.out).write_text("* kit LVS netlist written by kusxo/cdl.py\n" + "".join(texts))
    return [f"cells = {len(texts)}"]


def main(argv=None):
    cli.run("kusxo.cdl", parse, figures, CdlError, argv)


if __name__ == "__main__":
    main()
