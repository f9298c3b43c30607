"""Layout of the retimed feedback core."""

import importlib
import sys

import gdstk

from kit import BUILD, make_pcells

# Drawn blocks, one module each
BLOCKS = ["rs_dacsw", "rs_dline", "rs_pulse"]


def main(argv=None):
    names = (argv or sys.argv[1:]) or BLOCKS
    unknown = [name for name in names if name not in BLOCKS]
    if unknown:
        print(f"no drawing for {unknown}", file=sys.stderr)
        return 1
    modules = {name: importlib.import_module(name) for name in names}
    pcells = make_pcells([device for module in modules.values() for device in module.DEVICES])
    for name, module in modules.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        top = module.draw(pcells)
        for dependency in top.dependencies(True):
            library.add(dependency)
        library.add(top)
        path = BUILD / f"{name}.gds"
        library.write_gds(str(path))
        print(f"wrote {path}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
