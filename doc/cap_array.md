# Capacitor array

The array builds Cs, Cf, Cos and Cr from one cap_cmim unit of 2.13 um square, 7.14 fF with the kit's 40 aF/um edge term, so that 21 units make 150 fF. Cs and Cf take 21 units each, Cos one and Cr 43, which gives Cr the area and the perimeter of Cs + Cf + Cos. The unit's side and the counts are the first lines of `layout/cap_array.tcl`. The schematic, `cells/cap_array.sch`, is generated from those lines by `tclsh cells/cap_array_sch.tcl` and holds each unit and each dummy as an instance of its own.

| port | net |
|---|---|
| x | summing node, top plates of Cs, Cf and Cos |
| xr | replica node, top plates of Cr |
| bs, out, kick | bottom plates of Cs, Cf and Cos |
| vssa | bottom plates of Cr, every dummy, and the shields |

## Floorplan

The units stand on a 3.57 um pitch in 13 columns and 13 rows. From left to right the columns are a ring of dummies, A1, a column of dummies, B1, dummies, B2, dummies, A2 and the ring again, where each block is two columns of 11 units. A1 and A2 hold x's units and B1 and B2 xr's, and B1 and B2 are copies of A1 and A2 shifted along the row. Both nodes thus see the same metal in the same places, and each pair of blocks sits about the array's centre.

- Cs and Cf fill A1 as a checkerboard, and every slot of A2 is the half turn of a slot of A1 with the other capacitor in it. Cos takes the bottom left slot of A1, and the slot it turns into, at the top right of A2, is a dummy. B1 and B2 copy that dummy.
- The dummies are one vssa grid. Their Metal5 plates are joined into a frame with a column between every two blocks, their tops are joined the same way on TopMetal1, and four TopVia1 between ring units tie the two together. Every block is therefore fenced in by vssa on Metal5 and TopMetal1.
- The top plates of a column are one TopMetal1 strip, 1.93 um wide so that a TopVia2 fits on it.
- x and xr leave to the right on TopMetal2 across the middle of the array, x 2 um above the centre and xr 2 um below, each the other's mirror image, with a vssa line on TopMetal2 on either side of the pair. x lands on A's strips, xr on B's, and the shields on the dummy columns.
- Each unit's bottom plate drops through Via4 onto a Metal4 track under its column: bs on the left track, out on the right and kick in the middle. A's tracks run down out of the array onto bs, out and kick buses in Metal3, which leave on the left. B's tracks are the same and end on the dummy frame.

The cell is 50.3 by 49.3 um (2479 um2, 2276 um2 without the exit of x and xr), of which the MIM of the 86 working units covers 16%. The centroids of Cs and Cf lie 1.1 um either side of the array's centre (0.68 um across and 0.85 um up), and Cr's 0.45 um from it. An odd count of Cs units cannot share a centroid exactly under the half turn, since one block must hold one more Cs than Cf.

## The edge term

The kit's model of cap_cmim already holds the MIM's edge: 40 aF/um (CJSW of cmim_core), which is the process specification's CMIMP in section 2.12, measured as a whole device's capacitance over its perimeter. Magic then extracts TopMetal1's edge onto the Metal5 plate under it as a wire capacitance as well (the extraction's side overlap of TopMetal1 over Metal5), so the extracted netlist counts the edge twice. A single unit, extracted alone with its own TopMetal1 pad, gives the following.

| MIM side | perimeter | Magic's top to bottom term | per um |
|---|---|---|---|
| 2.13 um | 8.52 um | 0.174 fF | 20.4 aF/um |
| 10 um | 40 um | 0.965 fF | 24.1 aF/um |
| 20 um | 80 um | 1.970 fF | 24.6 aF/um |

In the array the strip's edges also reach over the gaps, and x carries 12.3 fF to bs, out and kick beyond its units, or 0.29 fF a unit. We take the kit's figure as the real one, so the extracted netlist reads Cs and Cf about 4% high. The two stay equal (5.99 and 6.05 fF), and x and xr have equal MIM perimeters (43 units each) and equal strips, so the term stays common to the two nodes and the row below is not moved by it.

## Results

`signoff run signoff/cap_array.toml` ends in SIGNOFF PASS: KLayout's DRC is clean, LVS matches, and `make rules` finds no LU.b or wide-metal spacing violation. The bench (`benches/cap_array.sp`) drives x on one copy of the extracted array and xr on another with 1 V of AC at 1 MHz, holds every other port with a source, and reads each node's capacitance from the imaginary part of its source's current.

| corner | x | xr | mismatch |
|---|---|---|---|
| tt | 344.916 fF | 344.917 fF | 0.00011% |
| ss_cold | 374.101 fF | 374.102 fF | 0.00010% |
| ff_hot | 315.713 fF | 315.714 fF | 0.00012% |

The limit is 0.1%. The units give 307.3 fF at tt, and Magic adds 37.6 fF of wiring to each node. Between the nets it extracts the following.

| nets | capacitance |
|---|---|
| x to vssa | 20.7 fF |
| x to out, bs, kick | 6.05, 5.99, 0.23 fF |
| x to xr | 4.03 fF |
| xr to vssa | 32.9 fF |
| xr to out, bs | 0.07, 0.07 fF |
| x, xr to the substrate | 0.61 fF each |

xr sees 0.14 fF of out and bs together, so a 0.5 V step of out moves it by about 0.2 mV. The coupling between x and xr does not move the crossing, since x has returned to its sampled level when it meets xr.

The array has no substrate tie, so the extracted netlist leaves the substrate under it as a net of its own (untied_substrate). A tie to vssa would join vssa to vss through the substrate, so the stage's floorplan should decide it.
