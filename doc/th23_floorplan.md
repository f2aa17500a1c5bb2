# Floorplan of the TH23 gate (plan)

gemel_th23_1 (cells/th23.cdl) holds its state on the inner node y = !X. Its pull-down is the
majority mirror A.B + C.(A+B) beside MNF (gated by X) over A||B||C, and its pull-up is
A'.B'.C' beside MPF (gated by X) over the mirror A'.B' + C'.(A'+B'). The layout is not drawn
yet; this note records the column order we intend to draw, so that the layout starts from the
mirror cells' drawing (gemel/topologies/mirror.py).

## One column order for both rows

The mirror part is maj3's strip 2 with C as its third input, except that its p-row ends on q,
the node between MPF and the p mirror, where maj3's ends on y. The hysteresis devices and the
A'.B'.C' stack follow it in the same strip, each column holding an n and a p device of one gate:

    strip 1:  X | y (inverter) | VGND/VPWR | B | n2/p2
    strip 2:  y/q | C | n2/p2 | A | VGND/VPWR | A | n1/p1 | B | y/q | X | n3/y | A | VGND/p4
              | B | n3/p5 | C | VGND/VPWR

(gaps as n-row/p-row nets, columns by gate net). n1/p1, p4 and p5 are inner nodes with no
contact. Every device of cells/th23.cdl has its place: MNF and MPF share the X column, MNA3 and
MPA3 the next A column, MNB3 and MPB3 the next B column, MNC3 and MPC3 the last C column.

## Wiring

- n2/p2 runs from strip 1 to strip 2's second gap in the li1 lanes that th22 uses.
- y joins strip 2's first and fifth n contacts, the p contact right of the X column and the
  inverter's gate; q joins the first and fifth p contacts; n3 joins the two n3 contacts.
- X runs from strip 1's output to the X column's gate, as th22's feedback lane does.
- A has three columns, B three (one in strip 1) and C two, each input joined in poly where the
  columns allow and its pin on a free li1 track.

The patch of the hysteresis fault (use case 2) deletes MNF, which leaves n3's three devices
hanging, and shorts MPF, which joins y and q. The drawing must let both happen in the CDL and
the table with the GDS still built from them.

## Width

th22's strip 2 ends at x = 3.94 um in a cell of 9 sites. At the least pitch of a contacted gap
(0.43 um from gate to gate) the four new columns end the diffusion at 5.66 um, so the cell
fits 13 sites (5.98 um) with 0.18 um to spare and no room for a 14th site's worth of slack.
Two things decide whether that pitch holds:

- Gate contacts of neighbouring columns 0.43 um apart collide in one row (a poly pad is
  0.27 um wide and poly.2 asks 0.21 um), so the X, A, B and C columns' contacts must be
  staggered or moved off the columns.
- X, the third A, the third B and the second C cross the A and B pins' li1 on their way from
  the left half, so they need met1 lanes, as y's jumper already does in th22.

Uncontacted gaps (p4, p5, n1/p1) take 0.21 um instead of 0.28 um where their n-row partner has
no contact either, which is not the case here (n3 and VGND are contacted), so they do not save
width in this order.
