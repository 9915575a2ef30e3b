# Latch-up tie distance and wide-metal spacing of IHP SG13G2 on one GDS, for scripts/kit_rules.tcl
import sys

import klayout.db as db

# GDS layer and datatype of the drawing layers, from the kit's layer table
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0
CIRCLE_POINTS = 720

# key, kit rule, layers, width above, run above, least space (um)
SPACE_RULES = [
    ("metal1_wide", "M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("metal1_wide10", "M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("metal2to5_wide", "Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("metal2to5_wide10", "Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("topmetal2_wide", "TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def read_top(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path} must hold exactly one top cell, it holds {names}")
    return layout, tops[0]


def flat_region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def place(layout, box):
    corners = [box.left, box.bottom, box.right, box.top]
    return " ".join(f"{value * layout.dbu:.3f}" for value in corners)


def latchup(layout, top):
    # N+ and P+ are told apart by pSD alone, as in the kit's own deck: every Activ that pSD
    # does not cover is implanted n-type, unless nSD is blocked (nSD.block). ThickGateOx only
    # thickens the gate oxide, so HV and LV devices are treated alike. A substrate tie is P+
    # Activ outside NWell, and the N+ that must lie near one is N+ Activ outside NWell.
    activ = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)
    nwell = flat_region(layout, top, NWELL)
    n_plus = activ - psd - flat_region(layout, top, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell

    # The reach is the ties grown by a circle whose vertices lie on its radius, so it stays
    # inside the true 20 um and no distance is rounded in the design's favour.
    radius = to_dbu(layout, TIE_REACH)
    circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
    reach = ties.minkowski_sum(circle) if not ties.is_empty() else db.Region()
    reach.merge()

    found = []
    for area in n_plus.each():
        beyond = db.Region(area) - reach
        if not beyond.is_empty():
            found.append(f"violation lub LU.b Activ {place(layout, beyond.bbox())}")
    return found


def wide_space(layout, metal, width, run, space):
    half = to_dbu(layout, width) // 2
    wide = metal.sized(-half).sized(half)

    # Shielding is off because the wide part lies inside the metal it is checked against,
    # and with shielding on its own edges hide every neighbour.
    pairs = wide.separation_check(
        metal,
        to_dbu(layout, space),
        metrics=db.Metrics.Projection,
        min_projection=to_dbu(layout, run) + 1,
        shielded=False,
    )

    # Two wide lines find their gap from both sides, so gaps are merged before counting
    gaps = db.Region()
    for pair in pairs.each():
        gaps.insert(pair.polygon(0))
    gaps.merge()

    found = []
    for gap in gaps.each():
        box = gap.bbox()
        inside = [pair for pair in pairs.each() if box.contains(pair.bbox().center())]
        least = min(pair.distance() for pair in inside) * layout.dbu
        longest = max(min(pair.first.length(), pair.second.length()) for pair in inside) * layout.dbu
        found.append((box, least, longest))
    return found


def check(path):
    layout, top = read_top(path)

    if all(flat_region(layout, top, pair).is_empty() for pair in [ACTIV, *METALS.values()]):
        raise RuleError(f"{path}: top cell {top.name} holds no shape on Activ or any metal")

    lines = [f"cell {top.name}"]

    # LU.b
    found = latchup(layout, top)
    lines.append(f"count lub {len(found)}")
    lines += found

    # Wide-line spacing
    for key, rule, names, width, run, space in SPACE_RULES:
        found = []
        for name in names:
            metal = flat_region(layout, top, METALS[name])
            label = rule.replace("Mn", "M" + name[-1])
            for box, least, longest in wide_space(layout, metal, width, run, space):
                found.append(f"violation {key} {label} {name} {place(layout, box)} {least:.3f} {longest:.3f}")
        lines.append(f"count {key} {len(found)}")
        lines += found
    return lines


def main(arguments):
    if len(arguments) != 1:
        print("usage: kit_rules.py FILE.gds", file=sys.stderr)
        return 2
    try:
        lines = check(arguments[0])
    except RuleError as error:
        print(f"kit_rules.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
