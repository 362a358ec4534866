# ============================================================================
# rings.py    substrate and n-well guard rings
# ============================================================================

from overtrim.layout.kit import CONT_ENCLOSURE, CONT_SIZE, CONT_SPACE, snap

RING_WIDTH   = 1.0
CONT_PITCH   = 0.50
PSD_OVERLAP  = 0.10
NWELL_OUTSET = 0.70
KINDS        = {"substrate": "VSS", "nwell": "VDD"}


class Ring:
    def __init__(self, inner, outer, net):
        self.inner = inner
        self.outer = outer
        self.net = net

    def side_centre(self, side):
        x0, y0, x1, y1 = self.inner
        half = RING_WIDTH / 2
        return {"left": x0 - half, "right": x1 + half,
                "bottom": y0 - half, "top": y1 + half}[side]


def _contacts(router, x0, y0, x1, y1):
    """One row of contacts along a side, centred across it."""
    horizontal = (x1 - x0) >= (y1 - y0)
    start, stop = (x0, x1) if horizontal else (y0, y1)
    across = ((y0 + y1) / 2) if horizontal else ((x0 + x1) / 2)
    usable = stop - start - 2 * CONT_ENCLOSURE - CONT_SIZE
    count = int(usable // CONT_PITCH) + 1
    offset = start + (stop - start - (count - 1) * CONT_PITCH) / 2
    half = CONT_SIZE / 2
    for step in range(count):
        along = snap(offset + step * CONT_PITCH, 0.005)
        if horizontal:
            router.box("Cont", along - half, across - half, along + half, across + half)
        else:
            router.box("Cont", across - half, along - half, across + half, along + half)


def guard_ring(router, kind, inner):
    """Closed tap ring of RING_WIDTH around the inner box (um)."""
    if kind not in KINDS:
        raise ValueError(f"guard ring kind = {kind!r}: must be one of {', '.join(KINDS)}")
    x0, y0, x1, y1 = inner
    if x1 - x0 < 2 * RING_WIDTH or y1 - y0 < 2 * RING_WIDTH:
        raise ValueError(f"guard ring inner box {inner} is too small")
    w = RING_WIDTH
    sides = [
        (x0 - w, y0 - w, x1 + w, y0),
        (x0 - w, y1, x1 + w, y1 + w),
        (x0 - w, y0, x0, y1),
        (x1, y0, x1 + w, y1),
    ]
    for side in sides:
        router.box("Activ", *side)
        router.box("Metal1", *side)
    for side in sides[:2]:
        _contacts(router, *side)
    for side in sides[2:]:
        _contacts(router, side[0], side[1] + CONT_SPACE, side[2], side[3] - CONT_SPACE)

    outer = (x0 - w, y0 - w, x1 + w, y1 + w)
    if kind == "substrate":
        router.box("pSD", outer[0] - PSD_OVERLAP, outer[1] - PSD_OVERLAP, x1 + w + PSD_OVERLAP, y0 + PSD_OVERLAP)
        router.box("pSD", outer[0] - PSD_OVERLAP, y1 - PSD_OVERLAP, x1 + w + PSD_OVERLAP, outer[3] + PSD_OVERLAP)
        router.box("pSD", outer[0] - PSD_OVERLAP, y0, x0 + PSD_OVERLAP, y1)
        router.box("pSD", x1 - PSD_OVERLAP, y0, outer[2] + PSD_OVERLAP, y1)
    else:
        router.box("NWell", outer[0] - NWELL_OUTSET, outer[1] - NWELL_OUTSET,
                   outer[2] + NWELL_OUTSET, outer[3] + NWELL_OUTSET)
    return Ring(inner, outer, KINDS[kind])


def tap_strip(router, kind, box):
    """A straight tap of Activ, contacts and Metal1 over box (um), on the ring's net."""
    if kind not in KINDS:
        raise ValueError(f"tap kind = {kind!r}: must be one of {', '.join(KINDS)}")
    x0, y0, x1, y1 = box
    router.box("Activ", x0, y0, x1, y1)
    router.box("Metal1", x0, y0, x1, y1)
    _contacts(router, x0, y0, x1, y1)
    if kind == "substrate":
        router.box("pSD", x0 - PSD_OVERLAP, y0 - PSD_OVERLAP, x1 + PSD_OVERLAP, y1 + PSD_OVERLAP)
    return KINDS[kind]
