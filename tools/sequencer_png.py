# =============================================================================
# sequencer_png.py -- picture of the routed sequencer for the datasheet
# =============================================================================
"""Generates doc/figures/hilweigh_sequencer_routed.png from the routing picture
that the flow saves with its final report.

Run from the project root after make flow:
    python3 tools/sequencer_png.py [run folder, default build/flow]
"""

import sys
from pathlib import Path

from PIL import Image

PICTURE = Path("reports/sky130hd/hilweigh_sequencer/base/final_routing.webp.png")
OUTPUT  = Path("doc/figures/hilweigh_sequencer_routed.png")
WIDTH   = 480
COLOURS = 64


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/flow")
    source = folder / PICTURE
    if not source.is_file():
        sys.exit(f"sequencer_png: {source} is missing, run make flow first")
    image = Image.open(source).convert("RGB")
    height = round(WIDTH * image.height / image.width)
    small = image.resize((WIDTH, height), Image.LANCZOS).quantize(COLOURS)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    small.save(OUTPUT, optimize=True)
    print(f"sequencer_png: wrote {OUTPUT}, {WIDTH} by {height} pixels")


main()
