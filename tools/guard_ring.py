# ==============================================================================
# guard_ring.py    Every transistor in a closed, contacted tap ring
# ==============================================================================
#
# KLayout script, run as
#   klayout -b -r tools/guard_ring.py -rd gds=build/gds/pfet_unit.gds

import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# sky130 GDS layers and the contact rule
# ------------------------------------------------------------------------------

NWELL  = (64, 20)
DIFF   = (65, 20)
TAP    = (65, 44)
POLY   = (66, 20)
LICON  = (66, 44)
NSDM   = (93, 44)
PSDM   = (94, 20)

MAX_CONTACT_DISTANCE_UM = 0.45   # ring inner edge to the nearest tap licon


def give_up(message):
    print(f"guard_ring: FAIL {message}")
    sys.exit(1)


def read_top(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        give_up(f"cannot read {path}: {' '.join(str(error).split())}")
    tops = layout.top_cells()
    if len(tops) != 1:
        give_up(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def ring_failures(kind, devices, rings, covered, dbu, missing):
    failures = []
    for polygon in devices.each():
        device = db.Region(polygon)
        box = polygon.bbox()
        where = f"{kind} at ({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) um"

        interiors = rings(device).merged().holes()
        enclosing = [hole for hole in interiors.each()
                     if not device.inside(db.Region(hole)).is_empty()]
        if not enclosing:
            failures.append(f"{where} {missing}")
            continue

        inner_edge = db.Edges(min(enclosing, key=lambda hole: hole.area()))
        bare = inner_edge.outside_part(covered).length() * dbu
        if bare > 0:
            failures.append(f"{where} has {bare:.3f} um of ring farther than "
                            f"{MAX_CONTACT_DISTANCE_UM:.2f} um from a tap contact")
    return failures


def check(path):
    layout, top = read_top(path)
    dbu = layout.dbu

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    nwell = region(NWELL)
    diff = region(DIFF)
    tap = region(TAP)
    poly = region(POLY)
    licon = region(LICON)

    # devices
    pdiff = diff & region(PSDM) & nwell
    pfets = pdiff.interacting(poly & pdiff)
    ndiff = (diff & region(NSDM)) - nwell
    nfets = ndiff.interacting(poly & ndiff)
    if pfets.is_empty() and nfets.is_empty():
        give_up(f"{top.name}: no pfet or nfet found in {path}")

    # The kit's own ring generator leaves its corners 0.425 um from the
    # nearest licon, which sets the distance allowed.
    reach = int(round(MAX_CONTACT_DISTANCE_UM / dbu))
    ntap = (tap & region(NSDM) & nwell).merged()
    ptap = ((tap & region(PSDM)) - nwell).merged()

    # only a ring in the device's own well ties that well
    failures = ring_failures(
        "pfet", pfets, lambda device: ntap & nwell.interacting(device),
        licon.inside(ntap).sized(reach), dbu,
        "has no closed n-tap ring in its own n-well")
    failures += ring_failures(
        "nfet", nfets, lambda device: ptap,
        licon.inside(ptap).sized(reach), dbu,
        "has no closed p-tap ring")

    for line in failures:
        print(f"guard_ring: FAIL {top.name}: {line}")
    if failures:
        sys.exit(1)
    counts = []
    if not pfets.is_empty():
        counts.append(f"{pfets.count()} pfet in closed, contacted n-tap rings")
    if not nfets.is_empty():
        counts.append(f"{nfets.count()} nfet in closed, contacted p-tap rings")
    print(f"guard_ring: PASS {top.name}: {', '.join(counts)}")


if "gds" not in globals():
    give_up("no layout given (klayout -b -r guard_ring.py -rd gds=FILE)")
check(gds)
