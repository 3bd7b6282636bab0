"""Writes layout.png beside this file, a picture of the stage's layout, from the built GDS."""

import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "agc_stage" / "agc_stage.gds"
PICTURE = Path(__file__).resolve().with_name("layout.png")


def main():
    if not GDS.is_file():
        print(f"error: {GDS} is missing; run make views first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PICTURE), 1400, 800)
    print(f"wrote {PICTURE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
