import argparse
import sys
from pathlib import Path

from . import CORNERS, TYPICAL, ViewsError, area, compare, liberty, library_name, verilog


def parse(argv):
    p = argparse.ArgumentParser(prog="python3 -m octick.views",
                                description="Liberty, Verilog models and the area table, and "
                                            "the comparison of two Liberty files.")
    p.add_argument("view", nargs="?", default="all",
                   choices=("liberty", "verilog", "area", "all", "compare"))
    p.add_argument("files", nargs="*", metavar="OLD.lib NEW.lib",
                   help="compare: pairs of Liberty files, each new one against the old before it")
    p.add_argument("--char", default="build/char", help="characterisation results")
    p.add_argument("--out", default="build", help="writes OUT/lib, OUT/verilog and OUT/docs")
    p.add_argument("--lef", default="lef", help="the cells' LEF")
    p.add_argument("--corner", action="append", choices=CORNERS,
                   help="Liberty for this corner only (may be repeated)")
    p.add_argument("--lib", help="the typical Liberty that the Verilog is written from "
                                 "(default OUT/lib/oc_central_typ_1p20V_25C.lib)")
    p.add_argument("--check", metavar="DIR",
                   help="write nothing, and list each specify value of DIR/NAME.v that "
                        "differs from the Liberty's")
    args = p.parse_args(argv)
    if args.check and args.view != "verilog":
        p.error("--check goes with the view verilog")
    if args.view == "compare" and (not args.files or len(args.files) % 2):
        p.error("compare takes pairs of Liberty files, OLD.lib NEW.lib [OLD.lib NEW.lib ...]")
    if args.files and args.view != "compare":
        p.error(f"files are given to compare only, not to {args.view}")
    return args


def main(argv):
    args = parse(argv)
    if args.view == "compare":
        return compare.run(args.files)
    out = Path(args.out)
    lib = Path(args.lib) if args.lib else out / "lib" / f"{library_name(TYPICAL)}.lib"
    try:
        if args.check:
            rows = verilog.check(lib, args.check)
            for cell, name, committed, ours in rows:
                print(f"{cell}: {name}: {committed} in {args.check}, {ours} from {lib}")
            if rows:
                print(f"octick.views: {len(rows)} specify values in {args.check} differ from {lib}",
                      file=sys.stderr)
                return 1
            print(f"octick.views: the specify blocks in {args.check} agree with {lib}")
            return 0
        if args.view in ("liberty", "all"):
            for path in liberty.write(args.char, args.lef, out / "lib", args.corner or CORNERS):
                print(f"octick.views: wrote {path}")
        if args.view in ("verilog", "all"):
            for path in verilog.write(lib, out / "verilog"):
                print(f"octick.views: wrote {path}")
        if args.view in ("area", "all"):
            print(f"octick.views: wrote {area.write(args.lef, out / 'docs' / 'area.md')}")
    except ViewsError as e:
        print(f"octick.views: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
