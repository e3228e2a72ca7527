# Build every view of the library

import argparse
import sys
from pathlib import Path

from . import access, cells, gds, lef, mag, rules
from .tech import Template, layers


def views(out, names=None, template=None):
    template = template or Template()
    table, guard = layers(), rules.load()
    names = names or list(cells.CELLS)
    out = Path(out)
    built = []
    for name in names:
        print(f"views: {name}", flush=True)
        cell = cells.build(name, template)

        # Refuse a cell that breaks the rule table or that a router cannot reach
        rules.ensure_clean(cell, guard)
        access.check(cell, template, guard)

        gds_path = gds.write(cell, out / "gds" / f"{name}.gds", table)
        mag.write(cell, out / "mag" / f"{name}.mag", table, template, gds.span(gds_path, name))
        built.append(cell)

    lef.write(out / "lef" / "ul12_site.lef", lef.site_text(template))
    lef.write(out / "lef" / "ul12.lef", lef.library_text(built, template, table))
    print(f"views: {len(built)} cells written to {out}", flush=True)
    return built


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ulring.build")
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    try:
        views(args.out, args.cells or None)
    except (ValueError, KeyError) as error:
        print(f"views: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
