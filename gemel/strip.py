from dataclasses import dataclass, field

from gemel import tech

L = 0.15
N_BOTTOM = 0.235               # n-diffusion rows start at the template's lowest diffusion
P_TOP = 2.485                  # p-diffusion rows end at the template's highest
ROWS = ("n", "p")


class StripError(ValueError):
    pass


@dataclass(frozen=True)
class Gap:
    """A diffusion gap: its net in each row and the rows that carry a contact there."""
    n: str | None
    p: str | None
    contacts: tuple = ROWS
    width: float | None = None  # wider than the rules need, never narrower


@dataclass(frozen=True)
class Column:
    """A gate column: its net, the width of its n and p devices and its fingers."""
    gate: str
    w_n: float | None
    w_p: float | None
    fingers: int = 1
    p_bottom: float | None = None   # a p device below the row's top, its lower edge here
    inner: Gap | None = None        # between fingers, alternating with the left gap


@dataclass
class Placement:
    gaps: list
    columns: list
    gate_x: list = field(default_factory=list)      # left poly edge of each gate
    contact_x: list = field(default_factory=list)   # licon centre of each gap
    right: float = 0.0                               # diffusion's right edge
    left: float = 0.0

    def rows(self, k, row):
        """(lo, hi) of column k's device in a row, or None."""
        column = self.columns[k]
        w = column.w_n if row == "n" else column.w_p
        if w is None:
            return None
        if row == "n":
            return (N_BOTTOM, round(N_BOTTOM + w, 4))
        if column.p_bottom is not None:
            return (column.p_bottom, round(column.p_bottom + w, 4))
        return (round(P_TOP - w, 4), P_TOP)

    def gate_centre(self, k):
        return round(self.gate_x[k] + L / 2, 4)


def expand(gaps, columns):
    """Fingers as gates of their own: the gaps between them alternate the column's inner gap
    and the gap on its left, so an even finger count ends on the left gap's nets."""
    if len(gaps) != len(columns) + 1:
        raise StripError(f"{len(columns)} columns need {len(columns) + 1} gaps, not {len(gaps)}")
    out_gaps, out_columns = [gaps[0]], []
    for k, column in enumerate(columns):
        if column.fingers < 1:
            raise StripError(f"column {k} ({column.gate}): {column.fingers} fingers")
        left, right = out_gaps[-1], gaps[k + 1]
        if column.fingers > 1:
            if column.inner is None:
                raise StripError(f"column {k} ({column.gate}): fingers need an inner gap")
            last = column.inner if column.fingers % 2 else left
            if (last.n, last.p) != (right.n, right.p):
                raise StripError(f"column {k} ({column.gate}): {column.fingers} fingers end on "
                                 f"{last.n}/{last.p}, not on gap {k + 1}'s {right.n}/{right.p}")
        single = Column(column.gate, column.w_n, column.w_p, 1, column.p_bottom)
        for finger in range(column.fingers):
            out_columns.append(single)
            if finger == column.fingers - 1:
                out_gaps.append(right)
            else:
                out_gaps.append(column.inner if finger % 2 == 0 else left)
    return out_gaps, out_columns


def _contact_in(gap, row):
    net = gap.n if row == "n" else gap.p
    return net is not None and row in gap.contacts


def _has_contact(gap):
    return any((gap.n if row == "n" else gap.p) is not None and row in gap.contacts
               for row in ROWS)


def gap_minimum(gap, left_rows, right_rows):
    """Least width of an inner gap, and the rule that sets it."""
    if _has_contact(gap):
        width, rule = 2 * tech.rule("licon.11") + tech.rule("licon.1"), "licon.11"
    else:
        width, rule = tech.rule("poly.2"), "poly.2"
    step = tech.rule("poly.7") + tech.rule("poly.4")
    if left_rows != right_rows and step > width:
        width, rule = step, "poly.7"
    return round(width, 4), rule


def end_extension(gap):
    """Diffusion beyond the outer gate of a strip end."""
    if _has_contact(gap):
        return tech.rule("licon.11") + tech.rule("licon.1") + tech.rule("licon.5")
    return tech.rule("poly.7")


def place(gaps, columns, x0, at=None):
    """Every x of a strip from the rules: diffusion from x0, gates no nearer than the rules allow.

    `at` pushes gates (by index after fingers are expanded) to a left edge of the caller's
    choice, such as under an li1 track; a gate that would then sit too near is refused.
    """
    gaps, columns = expand(gaps, columns)
    at = at or {}
    placement = Placement(gaps, columns, left=x0)
    rows = [(placement.rows(k, "n"), placement.rows(k, "p")) for k in range(len(columns))]

    x = x0 + end_extension(gaps[0])
    for k in range(len(columns)):
        if k:
            width, rule = gap_minimum(gaps[k], rows[k - 1], rows[k])
            if gaps[k].width is not None:
                if gaps[k].width < width - 1e-9:
                    raise StripError(f"gap {k} ({gaps[k].n}/{gaps[k].p}): {gaps[k].width} um "
                                     f"is below {rule} ({width} um)")
                width = gaps[k].width
            x = placement.gate_x[-1] + L + width
        if k in at:
            if at[k] < x - 1e-9:
                raise StripError(f"gate {k} ({columns[k].gate}) at {at[k]} um is nearer than "
                                 f"the rules allow ({round(x, 4)} um)")
            x = at[k]
        placement.gate_x.append(round(x, 4))

    half = tech.rule("licon.1") / 2
    first = x0 + tech.rule("licon.5") + half if _has_contact(gaps[0]) else x0
    placement.contact_x.append(round(first, 4))
    for k in range(1, len(columns)):
        placement.contact_x.append(round((placement.gate_x[k - 1] + L + placement.gate_x[k]) / 2, 4))
    last = placement.gate_x[-1] + L + tech.rule("licon.11") + half
    placement.contact_x.append(round(last, 4))
    placement.right = round(placement.gate_x[-1] + L + end_extension(gaps[-1]), 4)
    return placement


def diffusion(placement):
    """[(row, net-less box)] of the strip's diffusion, drawn column by column.

    Where a row stops at a column that has no device in it, the row's diffusion reaches past
    the gap's contact by licon.5, or poly.7 past the gate, whichever is further."""
    boxes = []
    step = tech.rule("poly.7")
    half = tech.rule("licon.1") / 2
    enclosure = tech.rule("licon.5")
    count = len(placement.columns)
    for k in range(count):
        for row in ROWS:
            span = placement.rows(k, row)
            if span is None:
                continue
            gate_left = placement.gate_x[k]
            gate_right = gate_left + L
            if k == 0:
                left = placement.left
            elif placement.rows(k - 1, row) == span or _narrower(placement.rows(k - 1, row), span):
                left = placement.gate_x[k - 1] + L
            else:
                left = gate_left - step
                if placement.rows(k - 1, row) is None and _contact_in(placement.gaps[k], row):
                    left = min(left, placement.contact_x[k] - half - enclosure)
            if k == count - 1:
                right = placement.right
            elif placement.rows(k + 1, row) == span or _narrower(placement.rows(k + 1, row), span):
                right = placement.gate_x[k + 1]
            else:
                right = gate_right + step
                if placement.rows(k + 1, row) is None and _contact_in(placement.gaps[k + 1], row):
                    right = max(right, placement.contact_x[k + 1] + half + enclosure)
            boxes.append((row, (round(left, 4), span[0], round(right, 4), span[1])))
    return boxes


def _narrower(neighbour, span):
    """True when this column's span lies within its neighbour's, so it fills the whole gap."""
    return neighbour is not None and neighbour[0] <= span[0] and span[1] <= neighbour[1]


def licons(placement, k, row, centres):
    """[(net, box)] of gap k's licons in a row."""
    half = tech.rule("licon.1") / 2
    gap = placement.gaps[k]
    net = gap.n if row == "n" else gap.p
    x = placement.contact_x[k]
    return [(net, (round(x - half, 4), round(y - half, 4), round(x + half, 4), round(y + half, 4)))
            for y in centres]


def contact_span(placement, k, row):
    """(lo, hi) of the diffusion common to both sides of gap k in a row."""
    spans = [placement.rows(j, row) for j in (k - 1, k) if 0 <= j < len(placement.columns)]
    spans = [s for s in spans if s is not None]
    if not spans:
        raise StripError(f"gap {k} has no {row} diffusion")
    return max(s[0] for s in spans), min(s[1] for s in spans)


def move_contact(placement, k, x):
    """Gap k's licons at x, kept licon.11 from its gates; an end gap's diffusion follows."""
    half = tech.rule("licon.1") / 2
    space = tech.rule("licon.11")
    count = len(placement.columns)
    low = placement.gate_x[k - 1] + L + space + half if k else None
    high = placement.gate_x[k] - space - half if k < count else None
    if (low is not None and x < low - 1e-9) or (high is not None and x > high + 1e-9):
        raise StripError(f"gap {k}: a licon at x {x} um is nearer a gate than licon.11")
    placement.contact_x[k] = round(x, 4)
    if k == 0:
        placement.left = round(x - half - tech.rule("licon.5"), 4)
    if k == count:
        placement.right = round(x + half + tech.rule("licon.5"), 4)


def contact_at(placement, k, row, centres):
    """Licons of gap k at given heights, each kept licon.5 inside the row's diffusion and
    licon.5c where it is the strip's end (which encloses it by licon.5 only across)."""
    span_lo, span_hi = contact_span(placement, k, row)
    end = k in (0, len(placement.columns))
    enclosure = tech.rule("licon.5c" if end else "licon.5")
    half = tech.rule("licon.1") / 2
    for y in centres:
        if y - half < span_lo + enclosure - 1e-9 or y + half > span_hi - enclosure + 1e-9:
            rule = "licon.5c" if end else "licon.5"
            raise StripError(f"gap {k} ({row}): a licon at y {y} um is not {rule} inside "
                             f"{span_lo} .. {span_hi}")
    return list(centres)


def contact_stack(placement, k, row, count=None, lo=None, hi=None, anchor="centre"):
    """Licon centres stacked in gap k within the row's diffusion (0.06 from its ends).

    With no count, as many as fit at the licon pitch; lo and hi narrow the span, and the
    stack sits at its centre or against its low or high end.
    """
    span_lo, span_hi = contact_span(placement, k, row)
    enclosure = tech.rule("licon.5c")
    size = tech.rule("licon.1")
    pitch = size + tech.rule("licon.2")
    bottom = max(span_lo + enclosure, lo if lo is not None else span_lo + enclosure)
    top = min(span_hi - enclosure, hi if hi is not None else span_hi - enclosure)
    room = top - bottom
    fit = int((room - size) / pitch + 1e-9) + 1 if room >= size - 1e-9 else 0
    count = fit if count is None else count
    if count < 1 or count > fit:
        raise StripError(f"gap {k} ({row}): {count} licons do not fit in {round(room, 4)} um")
    length = (count - 1) * pitch + size
    first = {"centre": (bottom + top - length) / 2, "low": bottom,
             "high": top - length}[anchor] + size / 2
    return [round(first + j * pitch, 4) for j in range(count)]


def gates(placement, extend=None):
    """[(net, box)] of the poly gates, each from below its lowest to above its highest device."""
    extend = extend or {}
    endcap = tech.rule("poly.8")
    out = []
    for k, column in enumerate(placement.columns):
        spans = [s for s in (placement.rows(k, "n"), placement.rows(k, "p")) if s is not None]
        lo = min(s[0] for s in spans) - endcap
        hi = max(s[1] for s in spans) + endcap
        lo, hi = extend.get(k, (lo, hi))
        x = placement.gate_x[k]
        out.append((column.gate, (x, round(lo, 4), round(x + L, 4), round(hi, 4))))
    return out
