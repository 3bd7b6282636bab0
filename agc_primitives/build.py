"""Writes every view of every record under cells/ into build/."""

import argparse
import os
import sys
import tempfile
from pathlib import Path

from agc_primitives import netlister, tiler
from agc_primitives.placement import RecordError, load_cells, load_record


def replace_atomically(path, write):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=".part-", suffix=path.suffix)
    os.close(handle)
    try:
        write(temporary)
        os.replace(temporary, path)
    finally:
        if os.path.exists(temporary):
            os.unlink(temporary)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agc_primitives.build")
    parser.add_argument("records", nargs="*", help="record files; default every *.toml under --cells")
    parser.add_argument("--cells", default="cells")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)

    # every record is read before anything is written
    try:
        if args.records:
            records = [load_record(path) for path in args.records]
        else:
            records = load_cells(args.cells)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    out = Path(args.out)
    for record in records:
        replace_atomically(out / "gds" / f"{record.name}.gds", lambda path: tiler.write_gds(record, path))
        replace_atomically(out / "netlist" / f"{record.name}.spice", lambda path: netlister.write_netlist(record, path))
        print(f"{record.name}: {out}/gds/{record.name}.gds {out}/netlist/{record.name}.spice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
