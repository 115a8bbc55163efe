"""Plot of the routed logic"""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

RESULTS = Path("build/flow/results/ihp-sg13g2/phy_ctrl/base")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(RESULTS / "6_final.gds"))
    parser.add_argument("--out", default="doc/img/logic_layout.png")
    parser.add_argument("--pixels", type=int, default=700)
    args = parser.parse_args()

    # Draw every level of the routed die with the platform's layer colours
    gds = Path(args.gds)
    if not gds.is_file():
        raise SystemExit(f"{gds}: no routed GDS (run make flow first)")
    print("plotting the routed logic from", gds)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(args.out, args.pixels, args.pixels, 0, 0, 0, db.DBox(), False)
    print("wrote", args.out)


if __name__ == "__main__":
    main()
