# cap_array layout

cap_array holds C1 and C2 of the switched-capacitor amplifier as 106 unit MIM capacitors
(sky130_fd_pr__cap_mim_m3_1, 7 x 7 um, about 102 fF). C1 has 96 units and C2 has 10, which sets
r = C1/C2 = 9.6. C2's units sit in the five centro-symmetric pairs nearest the centre, so C1 and
C2 share one centroid. Four spare grid positions and a ring of 46 units around the grid are
dummies with both plates on vss, so every active unit has the same neighbours. The map is written
by spice/gen_cap_array.py into the comments of spice/cap_array.spice, and the layout script reads
the units' places and nets from that netlist.

![cap_array layout](cap_array_layout.png)

The picture shows metal2 (green), metal3 (blue), the MIM layer (orange), metal4 (purple) and
metal5 (red) of build/layout/cap_array.gds, drawn by `$PYTHON_EXE docs/layout_plot.py cap_array`.

## Construction

Every unit is the kit's generator cell, placed on a 10.06 x 8.6 um pitch, which leaves the 1.2 um
that the kit asks for between bottom plates of different nets. The top plate of every unit is on
x, so that the switched bottom plates carry the larger parasitic to the substrate and shield x
from it.

- Bottom plates of like neighbours are bridged in metal3. The 96 C1 plates form one connected
  plate A, the ten C2 plates one plate B, and the dummies one vss ring.
- Every unit on x is reached the same way: one via4 at the centre of its top plate, under a
  metal5 line that runs down its column from a trunk over the top row of the ring.
- Plate A and plate B leave through via2 on a plate's contact side and run to the left edge in
  metal2 under the plates of their rows and the ring, so that metal3 lies between them and x.
- Each dummy's top plate is strapped to its own bottom plate in metal4.
- One substrate tap under each corner of the ring ties the substrate to vss.

## Ports

All signal ports lie on the left edge, which abuts sc_switches. Coordinates are in um from the
cell's origin; the outline runs from (-14.49, -89.70) to (115.09, 12.30).

| port | layer | place | what |
|---|---|---|---|
| x | metal5 | left edge, top (y = 8.6) | top plates, the op-amp's inverting input |
| pa | metal2 | left edge, y = -34.4 | plate A (C1) |
| pb | metal2 | left edge, y = -43.0 | plate B (C2) |
| vss | metal3 | left edge, bottom (y = -86.0) | dummy ring and substrate |

## Results

From `signoff run signoff/cap_array.toml` on the extracted layout, corners tt, slow and fast.

| check | result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 156 devices and 4 ports match |
| outline | 129.58 x 102.0 um, 13,217 um2 (row: at most 14,000 um2) |
| wiring capacitance | 862 fF in all |
| C1 / C2 / r, tt | 10.345 pF / 1.0778 pF / 9.5986 |
| C1 / C2 / r, slow | 11.767 pF / 1.2259 pF / 9.5988 |
| C1 / C2 / r, fast | 9.035 pF / 0.9413 pF / 9.5984 |
| coupling from x to plate B beyond the units' own (row: within 1 fF) | 0.153 / 0.157 / 0.157 fF at tt / slow / fast |

The extracted wiring capacitance is split as follows.

| between | fF | note |
|---|---|---|
| x and pa | 529.6 | 5.52 fF a C1 unit, the fringe around each top plate |
| x and pb | 55.3 | 5.53 fF a C2 unit |
| x and vss | 105.3 | the trunk over the ring, and the edge units' top plates beside the dummies |
| pa and vss | 142.9 | plate A's metal3 to the substrate |
| pa and pb | 10.6 | plate B's metal2 line under plate A, and the edges where C2's plates face C1's |
| pb and vss | 18.2 | plate B's metal3 to the substrate |

Because every unit gains about the same 5.5 fF, C1 and C2 each rise by 5.4 % over the schematic
while r moves by only 0.015 %. The coupling from x to plate B that the units do not share is
0.15 fF, which moves the box TC by about 0.2 ppm/C at the scale of 7 ppm/C for 5 fF.

## Rebuilding

    make layout
    signoff run signoff/cap_array.toml

`make layout` runs layout/cap_array.tcl in Magic and writes build/layout/cap_array.gds and a flat
build/layout/cap_array.mag. The schematic has no estimated wire loads, so the sign-off of the
whole circuit must take the extracted array (its layout key in signoff/batteryref.toml) before
the array's wiring is simulated.
