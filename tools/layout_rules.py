#!/usr/bin/env python3
"""LU.b and the wide-line spacing, measured on a drawn GDS.

The layers are derived as the kit's deck derives them, but every part of the N+ area is
measured (the deck passes an N+ polygon if any part of it is near a tie), and facing edges
are compared one by one, because the deck's region check misses two wide lines facing each
other. Exit 1 on a violation, 2 on a GDS that can't be measured.
"""
import math
import sys

import klayout.db as db

ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, DIGISUB, IND = \
    (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (60, 0), (27, 0)
LU_B = 20.0        # um, kit rule LU_b
# name, kit rule, (layer, datatype), wider than W, run over L, space at least S (um);
# values from rule_decks/sg13g2_tech_default.json
WIDE_RULES = [("Metal1", "M1.e", (8, 0), 0.30, 1.0, 0.22),
              ("Metal1", "M1.f", (8, 0), 10.0, 10.0, 0.60)]
for _name, _ld in [("Metal2", (10, 0)), ("Metal3", (30, 0)), ("Metal4", (50, 0)),
                   ("Metal5", (67, 0))]:
    WIDE_RULES += [(_name, _name[0] + _name[-1] + ".e", _ld, 0.39, 1.0, 0.24),
                   (_name, _name[0] + _name[-1] + ".f", _ld, 10.0, 10.0, 0.60)]
WIDE_RULES.append(("TopMetal2", "TM2.bR", (134, 0), 5.0, 50.0, 5.0))
WINDOW = 0.5       # um beyond a rule's space within which the closest passing pair is shown
CIRCLE_POINTS = 256


class Undecided(Exception):
    pass


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as err:
        raise Undecided(f"cannot read {path}: {str(err).splitlines()[0]}")
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise Undecided(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise Undecided(f"{path} has {len(tops)} top cells; name one")
        top = tops[0]
    ghosts = [layout.cell(i).name for i in top.called_cells() if layout.cell(i).is_ghost_cell()]
    if ghosts:
        raise Undecided(f"{top.name} calls cells that {path} does not define: {ghosts[:5]}")
    if top.bbox().empty():
        raise Undecided(f"{top.name} in {path} is empty")
    return layout, top


def region(layout, top, layer_datatype):
    index = layout.find_layer(*layer_datatype)
    if index is None:
        return db.Region()
    reg = db.Region(top.begin_shapes_rec(index))   # flattened
    reg.merge()
    return reg


def circle(radius):
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(i * step)), round(radius * math.sin(i * step)))
                       for i in range(CIRCLE_POINTS)])


def uncovered(nplus, ties, distance):
    """Parts of nplus farther than distance (dbu) from every tie. Sizing with corners cut
    (mode 0) stays inside the true zone and clears most of nplus cheaply; square sizing
    (mode 2) reaches beyond it and picks the ties that matter for the rest."""
    rest = nplus - ties.sized(distance, distance, 0)
    if rest.is_empty():
        return rest
    near = ties.interacting(rest.sized(distance, distance, 2))
    return rest - near.minkowski_sum(circle(distance)) if not near.is_empty() else rest


def check_lu_b(layout, top):
    dbu = layout.dbu
    reg = lambda ld: region(layout, top, ld)
    digisub = reg(DIGISUB)
    pwell = db.Region(top.bbox()) - reg(PWELL_BLOCK) - reg(NWELL) - (digisub - digisub.sized(-1))
    activ, psd = reg(ACTIV), reg(PSD)
    nplus = (activ - (psd + reg(NSD_BLOCK))) & pwell
    ties = activ & psd & pwell
    limit = round(LU_B / dbu)
    if nplus.is_empty():
        return 0, "no N+ active outside a well"
    if ties.is_empty():
        return nplus.count(), "no substrate tie at all"
    bad = uncovered(nplus, ties, limit)
    # Bisect the largest distance: everything within hi, something beyond lo
    if bad.is_empty():
        lo, hi, rest = 0, limit, nplus
    else:   # the 256-gon reaches the layout's diagonal from anywhere
        diagonal = math.hypot(top.bbox().width(), top.bbox().height())
        lo, hi, rest = limit, math.ceil(diagonal / math.cos(math.pi / CIRCLE_POINTS)) + 2, bad
    while hi - lo > 1:
        mid = (lo + hi) // 2
        part = uncovered(rest, ties, mid)
        lo, hi, rest = (mid, hi, part) if not part.is_empty() else (lo, mid, rest)
    centre = rest.bbox().center()
    return bad.count(), (f"farthest N+ active {hi * dbu:.3f} um from a substrate tie"
                         f" at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}), limit {LU_B:g} um")


def run_length(pair):
    """Length over which the two edges overlap, projected on either one (the larger)."""
    best = 0.0
    for a, b in ((pair.first, pair.second), (pair.second, pair.first)):
        dx, dy = b.dx(), b.dy()
        length = math.hypot(dx, dy)
        if length == 0:
            continue
        t = lambda p: ((p.x - b.p1.x) * dx + (p.y - b.p1.y) * dy) / length
        ta = sorted((t(a.p1), t(a.p2)))
        best = max(best, min(ta[1], length) - max(ta[0], 0.0))
    return best


def facing_pairs(metal, wide, space, run):
    """Edge pairs closer than space (dbu) between any metal edge and a wide part's edge,
    run longer than run (dbu). Edge checks, not region checks: the region check does not
    see two wide lines facing each other (the coincident edges of metal and wide shield)."""
    pairs = [(p, run_length(p)) for p in metal.edges().separation_check(wide.edges(), space).each()]
    return [(p, length) for p, length in pairs if length > run]


def check_wide_spacing(layout, top):
    dbu = layout.dbu
    metals = {}
    violations, worst = 0, None
    for name, rule, ld, width, run, space in WIDE_RULES:
        if ld not in metals:
            metals[ld] = (region(layout, top, ld), db.Region())
        metal = metals[ld][0]
        half = round(width / 2 / dbu)
        base = metal - region(layout, top, IND) if rule == "TM2.bR" else metal
        wide = base.sized(-half).sized(half) & base
        if wide.is_empty():
            continue
        s, r = round(space / dbu), round(run / dbu)
        bad = facing_pairs(metal, wide, s, r)
        for p, _ in bad:
            metals[ld][1].insert(p.polygon(1))
        for p, length in bad or facing_pairs(metal, wide, s + round(WINDOW / dbu), r):
            margin = p.distance() * dbu - space
            if worst is None or margin < worst[0]:
                worst = (margin, name, rule, p, length, space, width, run)
    for _, markers in metals.values():
        violations += markers.merged().count()
    if worst is None:
        return violations, f"no space within a rule's value + {WINDOW:g} um beside a wide line"
    _, name, rule, p, length, space, width, run = worst
    centre = p.bbox().center()
    return violations, (f"{'worst' if violations else 'closest'} {rule} on {name}: space"
                        f" {p.distance() * dbu:.3f} um over a run of {length * dbu:.3f} um beside"
                        f" a line wider than {width:g} um, needs {space:g} um where the run is"
                        f" over {run:g} um, at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f})")


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: layout_rules.py GDS [TOPCELL]", file=sys.stderr)
        return 2
    try:
        layout, top = load(argv[1], argv[2] if len(argv) == 3 else None)
        results = [("LU.b", check_lu_b(layout, top)),
                   ("wide-line spacing", check_wide_spacing(layout, top))]
    except Undecided as err:
        print(f"layout_rules: cannot decide: {err}", file=sys.stderr)
        return 2
    except Exception as err:   # never a silent pass
        print(f"layout_rules: cannot decide: {type(err).__name__}: {err}", file=sys.stderr)
        return 2
    print(f"layout_rules: {argv[1]}, top cell {top.name}")
    for name, (count, figure) in results:
        print(f"{name}: {count} violation{'s' if count != 1 else ''}; {figure}:"
              f" {'FAIL' if count else 'pass'}")
    return 1 if any(count for _, (count, _) in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
