# Floorplan of the DICE latch

gemel_dicelat_1 (cells/dicelat.cdl) holds its state on four nodes x0..x3. Node xi is pulled up
by a pfet gated by x(i-1) and pulled down by an nfet gated by x(i+1); Q is an inverter of x1.
D enters through two inverters (db = !D, dd = !db), and while GATE is high the store is written
by pulling one parity low through nfet stacks: GATE and dd on x1 and x3, GATE and db on x0 and
x2. The interlock raises the other pair.

This note records why its wiring cannot stay on li1 as the mirror cells' does, what was drawn
first (commit 1c37d2e, nfet access from D and db), and how the write stacks were added to that
drawing (the last section).

## The store crosses the channel four times

Every storage node has exactly one drain in the n-row and one in the p-row, so on li1 each
node is a wire from the n-row to the p-row across the channel between the rows. Four such wires
cannot cross, so they lie in the same order along the channel at the bottom as at the top.

With the n and p devices of one gate net in one column (as the strip routine draws them), the
column gated by xj holds the nfet that drives x(j-1) and the pfet that drives x(j+1). The node
order at the bottom is then the order of the columns gated by x(j+1), and at the top the order
of the columns gated by x(j-1). For the two orders to agree, shifting the column index by two
would have to keep the column order, which would put the column gated by x0 both left and right
of the column gated by x2. So in that style at least one node needs a second layer, whatever the
order.

Drawn with separate n and p gates, the nodes can be ordered x0, x1, x2, x3 in both rows, each
nfet right of its drain and each pfet left of it. Then every gate reaches its node without a
crossing except the wrap of the ring: the nfet driving x3 is gated by x0 and the pfet driving
x0 by x3.

## The access nets cross it too

D reaches x0 and x2, db reaches x1 and x3, and GATE reaches all four nodes' access devices, so
each of them crosses at least one node wire. GATE can be a poly strap above the p-row, because
the access devices are n-only and their poly can rise through the empty p-row; D and db cannot.

## What the layout should be

In the strip routine's style, a search of every order of the ten columns in one strip (run
outside the repository, with GATE on the strap) found none that left fewer than three nets for
met1, and none with one break in the n-row that left fewer than three. Separate n and p gates
need met1 for the wrap of the ring and for D and db. The specification allows 20
sites (stretch 14), so the pins D, GATE and Q can sit at the ends of the cell, clear of the met1
that the store needs.

## What was drawn

One store strip in the strip routine's style, with the access devices in its n-row:

    D | GATE | x0/x2 | x1 | VGND/VPWR | x2 | x1/x3 | GATE | db | GATE | x3/x1 | x0 | VGND/VPWR
      | x3 | x2/x0 | GATE | D

(contact gaps as n-row/p-row nets, columns by gate net), the output inverter on its left and
the D inverter on its right. The four GATE columns have no p device and join on a poly strap
above the lowered p-row. x3 is the one node wired on li1 only; x0, x1, x2, D and db take a met1
lane each, on tracks 0.51 to 2.21, and li1 carries the rest in two lanes below and above the
gate-contact row. The pins sit where no lane crosses them: Q at the left end, GATE on the first
GATE column, D on the D inverter's gate. The cell is 18 sites wide: the gaps are widened where a
vertical wire of one node passes a contact of another, and the pins need their tracks clear.

No two storage nodes share a diffusion: along the n-row the node drains follow x0, x1, x3, x2,
1.1 to 1.2 um apart, each pair with a rail, D or db contact between two gates; in each contact
gap the n-row node and the p-row node are of the same parity (x0 under x2, x1 under x3 and the
reverse), their licons 1.42 um apart. The seu bench's pair sweep is to name the weakest pair on
this layout.

## The write stacks (the latch repair)

The first drawing's access devices took their sources from D and db, so the D pin fed a
diffusion and a real driver could not write a 1 (design review LR1). The repair keeps the store
strip, its columns and its node wiring as they were, and changes only its ends and the input
strip:

    VGND | db | s0 | GATE | x0/x2 | ... | x2/x0 | GATE | s2 | db | VGND | dd | s13
    db | D | VGND/VPWR | db | dd          (input strip)

- The gaps that held D at the store's ends become the inner nodes s0 and s2 of the x0 and x2
  stacks. They carry no contact, and a db device stands beyond each, so each of x0 and x2 has
  a stack of its own.
- The middle gap that held db becomes s13, which x1 and x3 share. It reaches one dd device at
  the store's right end on the met1 lane that db took before.
- The input strip holds the db inverter (gate on the D pin's track) and the dd inverter. db runs
  on the T6 lane that D took before, from MW0's gate at the left end to the dd inverter's gate,
  and on li1 above the gate row to MW2. dd runs on T2 east of x0's turn to MW13.
- The data devices are n-only columns, so their gate contacts stand off the npc band where the
  columns beside them leave room (MW0 under its T6 mcon, MW2 above the gate row), each with its
  own npc.

No pin touches a diffusion, and the topology validation refuses a table in which one does. The
cell grows from 18 to 20 sites, the specification's limit. The n-row of the store strip is at
W 0.65 and the db inverter at 0.65/1.0, set by measured runs (doc/runs.md).
