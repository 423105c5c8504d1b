"""Multi-finger MOSFET drawn from plain layers: thick oxide (nfet_g5v0d10v5 / pfet_g5v0d10v5, the
default) or thin oxide (nfet_01v8 / pfet_01v8, MosSpec.thick = False: no hvntm, gate length from
0.15 um; the caller keeps it outside hvi). The spacings used are the 5 V ones, which are at least
the 1.8 V ones.

Local frame: diffusion from y = 0 to y = w, fingers (vertical poly gates) left to right, and a
poly gate bar below the diffusion that ties every gate together (a poly + li bar with a row of
poly contacts). Callers mirror the shapes about y = 0 to get the bar on top.

Fingers are split in groups; the gap between two groups is left free for a substrate tap column
(drawn by blockade.layout.guard) so that no diffusion is further than the latch-up reach from a
tap contact. Inside a group the source/drain regions alternate S, D, S, ...; each carries a
licon+mcon column array, an li strip and a metal stripe (met1, or met1+met2 joined by via1).

Layer use follows what `magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5` draws (poly contact
rows 0.24 um off the diffusion, 0.06 um licon-to-gate, hvntm around N diffusion), re-derived
from the rules in blockade.pdk.rules rather than copied.
"""
from __future__ import annotations

from dataclasses import dataclass

from blockade.pdk import layers as L
from blockade.pdk import rules as R
from blockade.layout.primitives import (CONTACT_SPACE, LICON, VIA1_PAD, Box, LayoutError, Shapes,
                                        cut_array, nm, snap_down, snap_up, via1_array)

# Gate bar, measured from the diffusion edge (negative y): contact row 0.24..0.41 um away keeps
# PC_TO_PDIFF (0.235) and PC_TO_DIFF (0.19); poly encloses the contacts by POLY_LICON_ENC_DIR.
BAR_CONTACT_GAP = snap_up(nm(R.PC_TO_PDIFF))                       # 0.24
BAR_LICON = (-(BAR_CONTACT_GAP + LICON), -BAR_CONTACT_GAP)          # y range of the bar contacts
BAR_POLY = (BAR_LICON[0] - nm(R.POLY_LICON_ENC_DIR), BAR_LICON[1] + nm(R.POLY_LICON_ENC_DIR))
assert -BAR_POLY[1] >= nm(R.POLY_TO_DIFF) and BAR_CONTACT_GAP >= nm(R.PC_TO_DIFF)
SD_CONTACT_ENC = nm(R.LICON_DIFF_ENC_DIR)                           # licon to diffusion edge / gate
assert SD_CONTACT_ENC >= nm(R.LICON_TO_GATE)
SD_MIN = max(nm(R.DIFF_MV_W), LICON + 2 * SD_CONTACT_ENC, nm(R.SD_OVERHANG))
STRIPE_MIN = VIA1_PAD                                               # lands a via1 anywhere on it


def diff_to_tap(kind: str) -> int:
    """Diffusion of a `kind` device to the ring/column tap of the opposite implant."""
    return nm(R.MV_NDIFF_TO_PTAP) if kind == "n" else nm(R.MV_DIFF_TO_TAP)


@dataclass(frozen=True)
class MosSpec:
    kind: str                      # "n" or "p"
    w: float                       # finger width, um
    l: float                       # gate length, um
    groups: tuple[int, ...]        # fingers per group; tap columns go between groups
    sd: float                      # source/drain diffusion width, um (>= SD_MIN)
    stripe_w: float                # metal stripe width over each source/drain, um
    stripe_layers: int = 1         # 1: met1; 2: met1 + met2 joined by via1 arrays
    group_gap: float = 0.0         # diffusion-to-diffusion gap between groups (0: smallest legal)
    bar_ext_left: float = 0.0      # gate bar reaches this far left of the diffusion, um
    nets: tuple[str, str, str] = ("S", "D", "G")   # source, drain, gate net names
    thick: bool = True             # False: thin-oxide device (no hvntm; poly.1a length)


@dataclass
class SourceDrain:
    role: str          # "S" or "D"
    diff: Box          # the diffusion region between gates (or at a group end)
    stripe: Box        # metal stripe over it (met1; met2 too when stripe_layers == 2)
    contacts: int      # licon (= mcon) count


@dataclass
class Mos:
    spec: MosSpec
    shapes: Shapes
    sds: list[SourceDrain]
    diffs: list[Box]               # one per group
    columns: list[tuple[int, int]] # x ranges reserved for tap columns between groups
    bar_contacts: list[Box]        # poly contacts of the gate bar, left to right (li covers them)


def split_groups(nf: int, l: float, sd: float, max_width: float, even: bool = False) -> tuple[int, ...]:
    """Fingers per group so that no group's diffusion is wider than max_width (um): the tap
    columns between groups then keep every source/drain within the latch-up reach. With even,
    every group has an even finger count (sources at both group ends)."""
    per = max(1, int((max_width - sd) // (l + sd)))
    if even:
        per = max(2, per - per % 2)
    groups = [per] * (nf // per)
    if nf % per:
        groups.append(nf % per)
    if even and any(g % 2 for g in groups):
        raise LayoutError(f"{nf} fingers cannot be split in even groups")
    return tuple(groups)


def min_group_gap(spec: MosSpec, column_w: int) -> int:
    """Smallest diffusion gap between groups: tap column plus its diffusion spacing, and room
    for the metal stripes that overhang the outer source/drain regions."""
    overhang = max(0, (nm(spec.stripe_w) - nm(spec.sd)) // 2)
    space = nm(R.M1_WIDE_SPACE) if nm(spec.stripe_w) > nm(R.WIDE_METAL) else nm(R.M1_SPACE)
    return snap_up(max(2 * diff_to_tap(spec.kind) + column_w, 2 * overhang + space))


def mos_array(spec: MosSpec, column_w: int) -> Mos:
    """Draw the device; x = 0 at the left diffusion edge, bar below y = 0."""
    if spec.kind not in ("n", "p"):
        raise LayoutError(f"kind {spec.kind!r}: use 'n' or 'p'")
    w, l, sd, stripe_w = nm(spec.w), nm(spec.l), nm(spec.sd), max(nm(spec.stripe_w), STRIPE_MIN)
    if w < nm(R.FET_W_MIN):
        raise LayoutError(f"finger width {spec.w} um below {R.FET_W_MIN} um (diff/tap.2)")
    lmin, rule = (R.LMIN_MV, "poly.13") if spec.thick else (R.LMIN_LV, "poly.1a")
    if l < nm(lmin):
        raise LayoutError(f"gate length {spec.l} um below {lmin} um ({rule})")
    if sd < SD_MIN:
        raise LayoutError(f"source/drain width {spec.sd} um below {SD_MIN / 1000} um")
    gap = max(nm(spec.group_gap), min_group_gap(spec, column_w))
    src, drn, gate_net = spec.nets
    sh = Shapes()
    implant = L.NSDM if spec.kind == "n" else L.PSDM
    sds: list[SourceDrain] = []
    diffs: list[Box] = []
    columns: list[tuple[int, int]] = []
    x = 0
    for gi, nf in enumerate(spec.groups):
        if gi:
            cx0 = x + snap_down((gap - column_w) // 2)
            columns.append((cx0, cx0 + column_w))
            x += gap
        diff = sh.add(L.DIFF, Box(x, 0, x + nf * (sd + l) + sd, w))
        diffs.append(diff)
        sh.add(implant, diff.grow(nm(R.SDM_ENC)))
        if spec.kind == "n" and spec.thick:
            sh.add(L.HVNTM, diff.grow(nm(R.HVNTM_ENC)))
        for k in range(nf + 1):
            sx = x + k * (sd + l)
            role = "S" if k % 2 == 0 else "D"
            sds.append(source_drain(sh, Box(sx, 0, sx + sd, w), role, src if role == "S" else drn,
                                     stripe_w, spec.stripe_layers))
            if k < nf:
                sh.add(L.POLY, Box(sx + sd, BAR_POLY[0], sx + sd + l, w + nm(R.POLY_ENDCAP)), gate_net)
        x = diff.x1
    bar = sh.add(L.POLY, Box(-nm(spec.bar_ext_left), BAR_POLY[0], x, BAR_POLY[1]), gate_net)
    # Contacts start at the bar's left end, so the first one sits over the first source region
    # (where callers put the gate connection).
    enc, pitch = nm(R.POLY_LICON_ENC), LICON + CONTACT_SPACE
    xs = list(range(bar.x0 + enc, bar.x1 - enc - LICON + 1, pitch))
    if not xs:
        raise LayoutError("gate bar too short for a poly contact")
    contacts = [sh.add(L.LICON, Box(cx, BAR_LICON[0], cx + LICON, BAR_LICON[1]), gate_net) for cx in xs]
    lic = Box(contacts[0].x0, BAR_LICON[0], contacts[-1].x1, BAR_LICON[1])
    sh.add(L.NPC, lic.grow(nm(R.NPC_ENC_PC)))
    sh.add(L.LI, lic.grow(nm(R.LI_LICON_ENC_DIR), 0), gate_net)
    return Mos(spec, sh, sds, diffs, columns, contacts)


def source_drain(sh: Shapes, region: Box, role: str, net: str, stripe_w: int, layers: int) -> SourceDrain:
    """Contacts (licon = mcon column), li and the metal stripe over one source/drain region."""
    cuts = cut_array(region.grow(-SD_CONTACT_ENC), LICON, CONTACT_SPACE)
    if not cuts:
        raise LayoutError(f"no contact fits source/drain {region}")
    for c in cuts:
        sh.add(L.LICON, c, net)
        sh.add(L.MCON, c, net)
    ys = (min(c.y0 for c in cuts), max(c.y1 for c in cuts))
    xs = (min(c.x0 for c in cuts), max(c.x1 for c in cuts))
    li = Box(xs[0], ys[0] - nm(R.LI_LICON_ENC_DIR), xs[1], ys[1] + nm(R.LI_LICON_ENC_DIR))
    while li.w * li.h < R.LI_AREA_MIN * 1e6:        # a single short contact needs a longer strip
        li = li.grow(0, 5)
    sh.add(L.LI, li, net)
    x0 = snap_down(region.cx - stripe_w // 2)
    stripe = Box(x0, ys[0] - nm(R.M1_MCON_ENC_DIR), x0 + stripe_w, ys[1] + nm(R.M1_MCON_ENC_DIR))
    sh.add(L.MET1, stripe, net)
    if layers == 2:
        sh.add(L.MET2, stripe, net)
        via1_array(sh, stripe, net)
    return SourceDrain(role, region, stripe, len(cuts))
