"""Writes the model's built-in fit (the lines of builtin_fit in model/pdh_model.sv) from a fit file."""

import argparse
import math
import re
import sys
from pathlib import Path

MODEL = Path(__file__).with_name("pdh_model.sv")
BLOCK = re.compile(r"    // built-in fit.*?\n    };\n", re.S)
NAME = re.compile(r"[a-z][a-z0-9_]*$")


def read_fit(path):
    pairs = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or not NAME.match(fields[0]):
            raise ValueError(f"{path}: line {number} is not 'name value': {line}")
        value = float(fields[1])
        if not math.isfinite(value):
            raise ValueError(f"{path}: line {number} is not finite")
        pairs.append((fields[0], fields[1]))
    if not pairs:
        raise ValueError(f"{path} holds no value")
    return pairs


def builtin_block(pairs, run):
    lines = ",\n".join(f'        "{name} {value}"' for name, value in pairs)
    return (f"    // built-in fit, written by model/builtin_fit.py from the fit file of {run};\n"
            "    // run it again rather than editing these lines\n"
            f"    localparam int BUILTIN_LINES = {len(pairs)};\n"
            "    string builtin_fit [BUILTIN_LINES] = '{\n"
            f"{lines}\n"
            "    };\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fit", help="pdh_fit.txt of a model bench run at tt")
    parser.add_argument("--run", required=True, help="the run that made the fit file, for the comment")
    args = parser.parse_args(argv)
    try:
        pairs = read_fit(args.fit)
    except (OSError, ValueError) as error:
        print(f"builtin_fit: {error}", file=sys.stderr)
        return 1
    text = MODEL.read_text()
    if not BLOCK.search(text):
        print(f"builtin_fit: no builtin_fit lines in {MODEL}", file=sys.stderr)
        return 1
    block = builtin_block(pairs, args.run)
    MODEL.write_text(BLOCK.sub(lambda match: block, text, count=1))
    print(f"wrote {len(pairs)} values into {MODEL}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
