import argparse
import sys
from pathlib import Path

from octick.characterise import CharError
from octick.characterise.cells import corners
from octick.views import TYPICAL, ViewsError
from octick.views.lef import kit_lef

from . import SHEET_CELLS, SheetsError, layout, page, wave
from .values import Values, spec_rows


def parse(argv):
    p = argparse.ArgumentParser(prog="python3 -m octick.sheets",
                                description="A datasheet page with its layout and waveform "
                                            "figures for each central cell.")
    p.add_argument("--out", default="build",
                   help="writes OUT/docs/datasheets and runs ngspice in OUT/sheets")
    p.add_argument("--cell", action="append", choices=SHEET_CELLS,
                   help="this cell only (may be repeated)")
    p.add_argument("--allow-missing", action="store_true",
                   help="mark a figure whose row the sign-off run lacks as not available "
                        "instead of failing")
    p.add_argument("--cells", default="cells", help="the cells' CDL, cells/NAME/NAME.cdl")
    p.add_argument("--lef", default="lef", help="the cells' LEF")
    p.add_argument("--char", default="build/char", help="characterisation results")
    p.add_argument("--values", default="build/signoff/central/spec/values.csv",
                   help="the last sign-off run's figures")
    p.add_argument("--config", default="signoff/central.toml",
                   help="the sign-off configuration whose rows judge the figures")
    p.add_argument("--gds", default="build/gds", help="the cells' GDS")
    p.add_argument("--extracted", default="build/extracted", help="the extracted netlists")
    return p.parse_args(argv)


def main(argv):
    args = parse(argv)
    out = Path(args.out)
    folder = out / "docs" / "datasheets"
    try:
        typical = [c for c in corners() if c.name == TYPICAL]
        if not typical:
            raise SheetsError(f"the locked limits have no corner {TYPICAL}")
        values = Values(args.values)
        rows = spec_rows(args.config)
        kit = kit_lef()

        # PAGES AND LAYOUTS, BEFORE ANY RUN
        written = {}
        for cell in args.cell or SHEET_CELLS:
            inputs = page.Inputs(
                cdl=Path(args.cells) / cell / f"{cell}.cdl", lef_dir=Path(args.lef), kit_lef=kit,
                char_dir=Path(args.char), values=values, spec_rows=rows,
                config=Path(args.config), gds=Path(args.gds) / f"{cell}.gds",
                netlist=Path(args.extracted) / f"{cell}.spice", run=out / "sheets" / cell,
                allow_missing=args.allow_missing)
            text, pins = page.text(page.SHEETS[cell], inputs)
            written[cell] = (inputs, text,
                             layout.svg(inputs.gds, cell, pins, page.shown(inputs.gds)))

        # WAVEFORMS
        waves = {}
        for cell, (inputs, _, _) in written.items():
            data = wave.run(cell, typical[0], inputs.netlist, inputs.run)
            source = (f"the ngspice run {page.shown(inputs.run / f'{cell}.sp')} on "
                      f"{page.shown(inputs.netlist)}")
            waves[cell] = wave.svg(data, cell, source, typical[0].vdd)
    except (SheetsError, ViewsError, CharError) as e:
        print(f"octick.sheets: {e}", file=sys.stderr)
        return 1

    folder.mkdir(parents=True, exist_ok=True)
    for cell, (_, text, drawing) in written.items():
        for name, content in ((f"{cell}.md", text), (f"{cell}_layout.svg", drawing),
                              (f"{cell}_wave.svg", waves[cell])):
            (folder / name).write_text(content)
            print(f"octick.sheets: wrote {folder / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
