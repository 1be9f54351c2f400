# Width estimate of the body candidates

import argparse
import math
import sys

SITE = 0.48
COLUMN_PITCH = 0.48
# rppd segment pitch of the loads: 0.5 um wide, 0.18 um apart
RPPD_PITCH = 0.68
DEVICE_WIDTH = 4.0

# The 46-site body, left to right (um), from its floorplan figures: lower channel up to the lower Activ at
# 3.36 um, lower column, gap to the top Activ at 9.12 um, top column, top channel to its last column at
# 17.04 um, then the loads and side margin
DRAWN_BANDS = {
    "lower channel (6 columns)": 3.36,
    "lower device column": DEVICE_WIDTH,
    "gap, VBN bar and joining verticals": 9.12 - 3.36 - DEVICE_WIDTH,
    "top device column": DEVICE_WIDTH,
    "top channel (8 columns)": 17.04 - 9.12 - DEVICE_WIDTH,
    "loads (6 rppd segments) and side margin": 22.08 - 17.04,
}


def estimate(bands=DRAWN_BANDS):
    width = sum(bands.values())
    more_columns = "four more columns (s, s_N and a third input pair)"
    candidates = {
        "drawn": {},
        "wide": {"top device column": 2.0, "lower device column": 2.0, "tail resistor (one rppd column)": RPPD_PITCH},
        "two": {more_columns: 4 * COLUMN_PITCH, "six more load segments": 6 * RPPD_PITCH},
        "two_rt": {more_columns: 4 * COLUMN_PITCH, "six more load segments": 6 * RPPD_PITCH,
                   "two tail resistors": 2 * RPPD_PITCH},
    }
    rows = {}
    for name, extra in candidates.items():
        total = width + sum(extra.values())
        rows[name] = {"width_um": total, "sites": math.ceil(round(total / SITE, 6)), "extra": extra}
    return rows


def drawn_width(path):
    """Width of a drawn cell's boundary, in um."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    boundary = layout.find_layer(189, 4)
    if boundary is None:
        raise ValueError(f"{path} has no prBoundary")
    return layout.top_cell().bbox_per_layer(boundary).width() * layout.dbu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m study.body.width")
    parser.add_argument("--drawn", help="GDS of a widened body that is drawn already, to compare")
    args = parser.parse_args(argv)
    total = sum(DRAWN_BANDS.values())
    for name, value in DRAWN_BANDS.items():
        print(f"width: 46-site body {name:42s} {value:6.2f} um")
    print(f"width: 46-site body total {total:.2f} um, {total / SITE:.1f} sites")
    if abs(total / SITE - 46) > 1e-6:
        print("width: FAILED the bands do not add up to 46 sites")
        return 1
    for name, row in estimate().items():
        extras = ", ".join(f"{key} +{value:.2f} um" for key, value in row["extra"].items()) or "as drawn"
        print(f"width: {name:7s} {row['width_um']:6.2f} um {row['sites']:3d} sites ({extras})")
    if args.drawn:
        measured = drawn_width(args.drawn)
        print(f"width: drawn widened body {measured:.2f} um, {measured / SITE:.1f} sites ({args.drawn})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
