# Floorplan of the TH23 gate

gemel_th23_1 (cells/th23.cdl) holds its state on the inner node y = !X. Its pull-down is the
majority mirror A.B + C.(A+B) beside MNF (gated by X) over A||B||C, and its pull-up is
A'.B'.C' beside MPF (gated by X) over the mirror A'.B' + C'.(A'+B'). The layout is drawn by
gemel/topologies/th23.py on the strip routine, in 13 sites.

## Column order

The output inverter has a strip of its own on the left. Every logic device sits in a second
strip of nine columns, each column an n and a p device of one gate:

    inverter:  X | y | VGND/VPWR
    logic:     y/q | X | n3/y | A | VGND/p4 | B | n3/p5 | C | VGND/VPWR | A | n1/p1 | B | y/q
               | C | n2/p2 | A | VGND/VPWR | B | n2/p2

(gaps as n-row/p-row nets). The p4, p5, n1 and p1 gaps carry no contact. The earlier plan kept
th22's drawing and added four columns, which spreads every input over both strips. In this order
the B gates alone are strapped, and A and C run on li1 in the channel.

## Wiring

- B: the three B gates rise to a poly strap above the lowered p-row (1.705 um), and one gate
  contact on the last column feeds the pin.
- A and C: li1 lanes in the channel, A at 1.445 to 1.615 um and C at 0.765 to 0.935 um, with
  the gate contacts between them at 1.105 to 1.275 um. Each lane's track crossings are its pin's
  access points. The gate row sits 15 nm above the kit's band, so the cell widens its npc to
  1.375 um over the logic strip.
- n3: li1 in C's lane height, left of C's first riser.
- y: li1 from the inverter's gate to a met1 drop, then met1 on track 0.51 um over its two n
  contacts, and up to its p contact. n2 takes the same track further right.
- q and p2: li1 above the p-row. The VPWR contacts under them reach the rail on met1.
- X: li1 from the pin on the first track back to its column, at A's lane height.

Every met1 shape is an obstruction in the LEF. The pins reach these crossings:

| pin | crossings |
|---|---|
| A | 9 |
| B | 4 |
| C | 4 |
| X | 6 |

## Width

The logic strip runs from 1.085 um to 5.60 um, inside the 5.98 um of 13 sites. Each row needs
two diffusion runs (with the inverter, both networks have four nodes of odd degree), so the cell
has one strip break. At 11 sites the eight inner gaps of the logic strip would have to average
0.245 um, below the 0.28 um of a contacted gap, and only the n1/p1 gap can go uncontacted. At
12 sites they would have 2.42 um. They take 2.635 um, because gate contacts in neighbouring
columns need a 0.5 um pitch (li.3 between their li1) and n3's second contact stands li.3 from
C's first riser.

## Drive 2

gemel_th23_2 is the same table with another parameter set: two output fingers and the first
stage's p-row at 0.615 um (cells/th23.cdl holds it as its second subcircuit, MNX2 and MPX2 the
second finger). Each further finger adds a gate and a contact to the inverter strip, whose gates
are joined by a poly bridge; the logic strip moves one site right, so every pin keeps its
tracks, and the cell is 14 sites. The first stage's n-row grows upwards and its p-row downwards,
so contacts, lanes and pin crossings stay where drive 1 has them. The p-row stops at 0.615 um,
licon.9 + psdm.5a below the gate contacts and under the B strap above; the n-row at 0.65 um,
npc.4 below the gate-contact band. The schematic study (benches/drive_sizing.py at bccd4f1)
found the reset, through three pfets in series, the slow edge, so only the p-row was widened.
The pins reach A 9, B 4, C 4 and X 8 crossings (`python -m gemel.access`).

## Removing the hysteresis

The fault of use case 2 deletes MNF and shorts MPF (q becomes y) in the CDL and the table. The
layout follows the table: with neither device it draws no X gate and no X contact, the n-row
starts at the n3 gap, and the p-row of the X column is plain diffusion, which joins y and q. A
table that holds only one of the two is refused. The patch takes them out of both drives'
subcircuits, since the fault's build makes every cell of the library and the table must match
the CDL of each.
