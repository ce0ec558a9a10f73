import argparse
import sys
from pathlib import Path

from measure import sparams


def write_touchstone(data_path, out_path):
    """Write an sp bench's wrdata file as a two-port Touchstone file and return its path."""
    out_path = Path(out_path)
    if out_path.suffix != ".s2p":
        raise ValueError(f"{out_path}: a two-port Touchstone file must end in .s2p")
    net = sparams.load_network(data_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    net.write_touchstone(out_path.stem, dir=out_path.parent, form="ri", skrf_comment=False)
    return out_path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.touchstone", description="sp.dat of the sp bench to a Touchstone file")
    parser.add_argument("data", help="sp.dat written by the sp bench")
    parser.add_argument("out", help="Touchstone file to write (.s2p)")
    arguments = parser.parse_args(argv)
    try:
        path = write_touchstone(arguments.data, arguments.out)
    except ValueError as error:
        print(f"measure.touchstone: {error}", file=sys.stderr)
        return 1
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
