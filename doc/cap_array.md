# Capacitor array

The array builds Cs, Cf, Cos and Cr from one cap_cmim unit of 1.79 um square, 5.09 fF with the kit's 40 aF/um edge term. Cos is one unit, sized with the bootstrapped switches on the stage bench so that the fit's offset sits near zero at tt, and Cs and Cf take 29 units each (148 fF). Cr takes 59, which gives it the area and the perimeter of Cs + Cf + Cos. The unit's side and the counts are the first lines of `layout/cap_array.tcl`. The schematic, `cells/cap_array.sch`, is generated from those lines by `tclsh cells/cap_array_sch.tcl` and holds each unit and each dummy as an instance of its own.

| port | net |
|---|---|
| x | summing node, top plates of Cs, Cf and Cos |
| xr | replica node, top plates of Cr |
| bs, out, kick | bottom plates of Cs, Cf and Cos |
| vssa | bottom plates of Cr, every dummy, and the shields |

## Floorplan

The units stand on a 3.57 um pitch in 13 columns and 17 rows. The pitch is set by the TopMetal1 strips over the columns (1.93 um wide, 1.64 um apart), not by the unit. From left to right the columns are a ring of dummies, A1, a column of dummies, B1, dummies, B2, dummies, A2 and the ring again, where each block is two columns of 15 units. A1 and A2 hold x's units and B1 and B2 xr's, and B1 and B2 are copies of A1 and A2 shifted along the row. Both nodes thus see the same metal in the same places, and each pair of blocks sits about the array's centre.

- Cs and Cf fill A1 as a checkerboard, and every slot of A2 is the half turn of a slot of A1 with the other capacitor in it. Cos takes the bottom left slot of A1, and the slot it turns into, at the top right of A2, is a dummy. B1 and B2 copy that dummy.
- The dummies are one vssa grid. Their Metal5 plates are joined into a frame with a column between every two blocks, their tops are joined the same way on TopMetal1, and four TopVia1 between ring units tie the two together. Every block is therefore fenced in by vssa on Metal5 and TopMetal1.
- The top plates of a column are one TopMetal1 strip, 1.93 um wide so that a TopVia2 fits on it.
- x and xr leave to the right on TopMetal2 across the middle of the array, x 2 um above the centre and xr 2 um below, each the other's mirror image, with a vssa line on TopMetal2 on either side of the pair. x lands on A's strips, xr on B's, and the shields on the dummy columns.
- Each unit's bottom plate drops through Via4 onto a Metal4 track under its column: bs on the left track, out on the right and kick in the middle. A's tracks run down out of the array onto bs, out and kick buses in Metal3, which leave on the left. B's tracks are the same and end on the dummy frame.

The cell covers 3188 um2, of which the MIM of the 119 working units covers 12%. The centroids of Cs and Cf lie 0.99 um either side of the array's centre (0.49 um across and 0.86 um up), and Cr's 0.44 um from it. An odd count of Cs units cannot share a centroid exactly under the half turn, since one block must hold one more Cs than Cf.

## The edge term

The kit's model of cap_cmim already holds the MIM's edge: 40 aF/um (CJSW of cmim_core), which is the process specification's CMIMP in section 2.12, measured as a whole device's capacitance over its perimeter. Magic then extracts TopMetal1's edge onto the Metal5 plate under it as a wire capacitance as well (the extraction's side overlap of TopMetal1 over Metal5), so the extracted netlist counts the edge twice. A single unit, extracted alone with its own TopMetal1 pad, gives the following.

| MIM side | perimeter | Magic's top to bottom term | per um |
|---|---|---|---|
| 2.13 um | 8.52 um | 0.174 fF | 20.4 aF/um |
| 10 um | 40 um | 0.965 fF | 24.1 aF/um |
| 20 um | 80 um | 1.970 fF | 24.6 aF/um |

In the array the strip's edges also reach over the gaps, and x carries 17.2 fF to bs, out and kick beyond its units, or 0.29 fF a unit. We take the kit's figure as the real one, so the extracted netlist reads Cs and Cf about 5.7% high. The two stay equal (8.44 and 8.49 fF), and x and xr have equal MIM perimeters (59 units each) and equal strips, so the term stays common to the two nodes and the row below is not moved by it.

## Results

`signoff run signoff/cap_array.toml` ends in SIGNOFF PASS: KLayout's DRC is clean, LVS matches, and `make rules` finds no LU.b or wide-metal spacing violation. The bench (`benches/cap_array.sp`) drives x on one copy of the extracted array and xr on another with 1 V of AC at 1 MHz, holds every other port with a source, and reads each node's capacitance from the imaginary part of its source's current.

| corner | x | xr | mismatch |
|---|---|---|---|
| tt | 348.597 fF | 348.598 fF | 0.00026% |
| ss_cold | 376.877 fF | 376.878 fF | 0.00024% |
| ff_hot | 320.299 fF | 320.300 fF | 0.00028% |

The limit is 0.1%. These are from `signoff run signoff/cap_array.toml` on the 1.79 um unit, extracted. The units give 300.4 fF at tt, and Magic adds 48.2 fF of wiring to each node. Between the nets it extracts the following.

| nets | capacitance |
|---|---|
| x to vssa | 25.7 fF |
| x to out, bs, kick | 8.49, 8.44, 0.23 fF |
| x to xr | 4.03 fF |
| xr to vssa | 42.7 fF |
| xr to out, bs | 0.06, 0.06 fF |
| x, xr to the substrate | 1.29 fF each |
| bs to out (the bottom-plate tracks under the columns) | 46.4 fF |

xr sees 0.12 fF of out and bs together, so a 0.5 V step of out moves it by about 0.2 mV. The coupling between x and xr does not move the crossing, since x has returned to its sampled level when it meets xr.

The array has no substrate tie, so the extracted netlist leaves the substrate under it as a net of its own (untied_substrate). A tie to vssa would join vssa to vss through the substrate, so the stage's floorplan should decide it.
