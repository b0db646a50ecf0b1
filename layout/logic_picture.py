import os
import sys
from pathlib import Path

from layout import picture

# routing layers, bottom up: met1 to met4
LAYERS = [((68, 20), 0x2050d0, True), ((69, 20), 0xd04040, True),
          ((70, 20), 0x60b060, True), ((71, 20), 0xe09030, False)]

if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/flow/flow/results/sky130hd/majra_logic/base/6_final.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/majra_logic.png"
    if not Path(gds).exists():
        sys.exit(f"picture: no layout at {gds}; run make flow first")
    picture.main(gds, png, 500, LAYERS)
    print(f"wrote {png} ({os.path.getsize(png)} bytes)")
