# ---------------------------------------------------------------------------
# yosys_map.py: signoff bench mapping onto the corner's Liberty
# ---------------------------------------------------------------------------

import argparse
import os
import sys
import tempfile
from pathlib import Path

# Signoff runs this file as a plain script, so the project root is put on the path.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from enfringe.kit import CORNERS  # noqa: E402
from enfringe.prove import mapping  # noqa: E402


class BenchError(Exception):
    pass


def corner_library(corner):
    if corner not in CORNERS:
        raise BenchError(f"SIGNOFF_CORNER is {corner!r}, not one of {', '.join(CORNERS)}")
    folder = ROOT / "build" / "lib" / corner
    found = sorted(folder.glob("*.lib"))
    if len(found) != 1:
        names = ", ".join(path.name for path in found) or "none"
        raise BenchError(f"{folder}: one Liberty file expected, found {names}")
    return found[0]


def work_folder():
    folder = os.environ.get("SIGNOFF_DIR", "").strip()
    if folder:
        return Path(folder) / "yosys"
    return Path(tempfile.mkdtemp(prefix="yosys_map_"))


def main():
    parser = argparse.ArgumentParser(description="Map a design onto a Liberty and prove it.")
    parser.add_argument("--lib", type=Path, help="Liberty file (default: build/lib/$SIGNOFF_CORNER/*.lib)")
    parser.add_argument("--design", type=Path, default=mapping.DESIGN,
                        help="Verilog design (default: the packaged sample)")
    arguments = parser.parse_args()
    if arguments.lib is not None:
        liberty = arguments.lib
    else:
        corner = os.environ.get("SIGNOFF_CORNER", "").strip()
        if not corner:
            raise BenchError("SIGNOFF_CORNER is not set; give --lib FILE to run by hand")
        liberty = corner_library(corner)

    result = mapping.map_design(liberty, work_folder(), design=arguments.design)

    # cell counts
    print(f"* {liberty}")
    print(f"* {arguments.design}")
    for kind, count in result.cells.items():
        print(f"* {kind:<32} {count:4d}" + ("" if kind in result.library else "   not in the Liberty"))
    print(f"* Yosys files in {result.folder}")

    # figures
    print(f"cells = {result.total}")
    print(f"unmapped_cells = {result.unmapped}")
    print(f"equivalent = {int(result.equivalent)}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"benches/yosys_map.py: {error}", file=sys.stderr)
        sys.exit(1)
