import argparse
import sys
from pathlib import Path

from . import BlockError, area, devices, flow


def parse(argv):
    p = argparse.ArgumentParser(prog="python3 -m octick.block",
                                description="Figures of the block oc_syncgen.")
    p.add_argument("figure", choices=("area", "flow", "synth", "report", "page"),
                   help="area: both syntheses against the layout; flow: place and route into "
                        f"{flow.BUILT}; synth: the flow's synthesis alone; report: the routed "
                        f"block's page, {flow.OUT}; page: the block's page after the sign-off "
                        "run, with options of its own (page --help)")
    p.add_argument("--lib", action="append",
                   help="Liberty of our cells (may be repeated; default "
                        f"{', '.join(str(lib) for lib in area.OUR_LIBS)})")
    p.add_argument("--kit-lib", help=f"the kit's Liberty (default $FLOW_HOME/{area.KIT_LIB_NAME})")
    p.add_argument("--rtl", default=str(area.RTL))
    p.add_argument("--equivalents", default=str(area.EQUIVALENTS))
    p.add_argument("--out", help=f"working folder (default $SIGNOFF_DIR, else {area.WORK})")
    p.add_argument("--netlist", help="the layout's extracted netlist (default $SIGNOFF_NETLIST, "
                                     "which signoff sets)")
    p.add_argument("--cdl", default=str(devices.BLOCK_CDL),
                   help="the block's CDL, written from the routed database")
    p.add_argument("--kit-cdl", help=f"the kit's CDL (default $PDK_ROOT/{devices.KIT_CDL_NAME})")
    p.add_argument("--cells", default=str(devices.CELLS),
                   help="folder of our cells, each with its NAME/NAME.cdl")
    return p.parse_args(argv)


def main(argv):
    if argv[:1] == ["page"]:
        from . import page
        return page.main(argv[1:])
    args = parse(argv)
    if args.figure != "area":
        try:
            if args.figure == "report":
                flow.report()
                written = [flow.OUT]
            else:
                written = flow.place_and_route(synth_only=args.figure == "synth")
        except BlockError as e:
            print(f"octick.block: {e}", file=sys.stderr)
            return 1
        print(f"octick.block: wrote {', '.join(str(path) for path in written)}")
        return 0
    try:
        netlist = devices.netlist_path(args.netlist)
        for path in (netlist, args.cdl):
            if not Path(path).is_file():
                raise BlockError(f"{path}: missing")
        library = devices.Library(args.kit_cdl, args.cells)
        result = area.run(our_libs=args.lib or area.OUR_LIBS, kit=args.kit_lib, rtl=args.rtl,
                          equivalents=args.equivalents, work=args.out)
        synthesis = {cell: count for cell, (count, _) in result.ours.cells.items()}
        found = devices.compare(area.TOP, synthesis, netlist, args.cdl, library)
    except BlockError as e:
        print(f"octick.block: {e}", file=sys.stderr)
        return 1
    print(f"ours_um2 = {result.ours.area:.4f}")
    print(f"kit_um2 = {result.kit.area:.4f}")
    print(f"ratio = {result.ratio:.5f}")
    print(f"devices_layout = {sum(found.layout.values())}")
    print(f"devices_synthesis = {sum(found.synthesis.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
